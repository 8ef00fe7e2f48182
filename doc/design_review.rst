Design review
=============

The plan was reviewed before any circuit was drawn, and again for a second set of cases
found by reading the plan and the specification. Findings met later in simulation are
added below them. Each row names the failing case, its severity, the fix or the reason
for none, and the test or run that answers it. Figures are at the typical corner unless a
corner is named, with the sampler, buffer and bias extracted from their layouts and the
divider and clock driver simulated as schematics. Unless the row says otherwise they come
from the whole ``signoff run signoff/watrail.toml`` that ``.ci/run`` makes, by the bench or
project row named in the last column.

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - L1
     - EN falls and CLK_SYS stops: a synchronous sequencer never sees EN fall and the
       macro stays awake at about 0.6 mW.
     - Serious
     - EN low clears the synchroniser, state and counter asynchronously; release from
       clear stays synchronous.
     - ``make test-rtl`` stops CLK_SYS and drops EN, and applies a 1 ns EN low pulse:
       passes. The powerdown bench wakes the macro, drops EN and stops CLK_SYS one cycle
       later: 20.6 nA at ff_hot. Met.
   * - L2
     - VDDA and RAIL up with VDDD at 0 V: the enable shifter settles at either rail and
       can turn the macro on.
     - Serious
     - The enable channel defaults off: a keeper holds the ENA side low whenever neither
       input drives, and draws current only while ENA is high.
     - Project row ``supply_order_no_vddd`` (supplyorder bench): 0.22 nA at ss_cold,
       22.8 nA at ff_hot. Met.
   * - L3
     - VDDA at 0 V and RAIL at 1.98 V: p+ on MID and HOLD in VDDA wells back-powers VDDA
       through the divider.
     - Serious
     - No p+ diffusion on MID or HOLD sits in a VDDA well. The wells went on RAIL, then
       on MID (finding S2), and now on RAIL through a low-pass filter (finding C2). The
       footswitch gate also needed a keeper (finding S1).
     - Project row ``supply_order_no_vdda``: 15.5 nA at ff_hot. Met.
   * - L4
     - CK_RELEASE rises while CKIN is low, so the first hold is off the sampling grid and
       READY would claim a wrong sample.
     - Moderate
     - Release takes effect at once, and READY rises only after the first synchronised
       CKIN fall after release.
     - The release bench runs a 100 MHz tone and releases the clock 20 ns after a CKIN
       fall, mid-way through the low phase and 20 ns before a CKIN rise. Project rows
       ``release_ready_on_grid`` and ``release_no_late_off_grid``: READY follows an
       on-grid hold and no hold after READY is off the grid, at all three points.
       ``release_first_sample``: the value READY presents lies -0.03, -0.25 and
       -0.18 mV from the sine through the later holds. Met.
   * - L5
     - SETTLE = 0 releases the clock two cycles after EN, before the bias and buffer
       settle; SETTLE = 255 gives a 5.1 us wake-up.
     - Moderate
     - The sequencer counts the larger of SETTLE and MIN_SETTLE (24 cycles).
     - ``make test-rtl`` runs SETTLE 0, 1, 24, 100 and 255: passes. Project row
       ``wakeup_settle_zero`` at ss_cold: 0.53 us. Met.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - O1
     - The buffer's input pair couples the tail's move onto the floating hold node and
       reads aliased tones high.
     - Serious
     - Chold of 1 pF, input pair of 30 um^2 a device. The switch is now 24/0.5 NMOS
       and 4/0.5 PMOS with half-size dummies (findings C1 and C2).
     - Project row ``hold_coupling``, measured on the alias1g waveform with HOLD
       averaged over 10 ns at each end of the hold: 0.25 % at tt. Met.
   * - O2
     - With a long track phase the pad returns to the track value every period, and an
       end-of-hold fit cannot see it.
     - Serious
     - Track pulse of 50 ns. The row's figure is a fit to the whole OUT waveform, with
       the end-of-hold fit printed beside it.
     - alias1g: whole -0.34 dB, end of hold +0.18 dB, start of hold +0.16 dB.
       alias100m prints all three at every corner. Met.
   * - O3
     - The .ac runs see the macro asleep, because the co-simulated sequencer has seen no
       CLK_SYS edge at the operating point.
     - Serious
     - The .ac circuits drive ENIN high and CKREL low from bench sources through 50 ohm,
       and give a failing figure unless RAIL to HOLD is 0.25 within 1 % at 1 kHz and OUT
       over HOLD is 1 within 1 % at 100 kHz.
     - trackbw and the alias1g reference print ``awake``: 1 at every corner run. Met.
   * - O4
     - Pedestal budgets too short: 1 um divider units, and PHI to PHIB skew moving the
       dummy's cancellation.
     - Moderate
     - Divider units 2.85 um wide; PHI and PHIB from one shifter output through paths of
       equal depth.
     - Project row ``driver_skew``: 8.2 to 10.5 ps over the corners. Pedestal row:
       \|mean\| + 3 sigma of 15.0 to 15.7 mV over the corners, against 25 mV. Met.
   * - O5
     - A minimum level shifter cannot switch with VDDD at 1.62 V against VDDA at 3.6 V.
     - Serious
     - Pull-downs 2/0.5 against cross-coupled PMOS 0.42/2, buffered after the shifter.
     - Project row ``driver_contention`` at ss_cold with VDDA 3.0 and 3.6 V: ENA within
       3.1 ns. Met.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - B1
     - The sequencer's leakage has no line and d_cosim draws no current.
     - Moderate
     - The powerdown figure is VDDA plus RAIL; VDDD and the bias block are printed apart.
     - powerdown at ff_hot: VDDA 5.8 nA, RAIL 14.8 nA, bias 0.9 nA, and VDDD 0.05 nA
       since the driver's 1.8 V gates were resized (finding C3). The sequencer's own
       leakage, from OpenSTA's power report on its routed layout at the fast corner
       (ff, 100 C, 1.95 V), is 1454 nW, about 0.75 uA from VDDD (seqflow). The
       datasheet gives it apart. Open: it is far above the rest of the macro asleep.
   * - B2
     - The bias start-up fights the power-down clamps and injects all the time.
     - Serious
     - Series switches on ENA or ENAB in the start-up's sense branch and injector.
     - powerdown prints the bias block at 0.93 nA at ff_hot; biasstart 7.0 uA at
       ss_cold. Met.
   * - B3
     - Track bandwidth and footswitch budgeted at ss_cold rather than at 3.0 V, 85 C.
     - Moderate
     - Switches sized at the hot, low-supply crossing.
     - trackbw: 1854 to 1905 MHz at the three corners. At the crossing itself (ss, 3.0 V,
       85 C, rail 1.98 V) the extracted sampler first read 973.5 MHz in
       ``make crossings``, under the 1 GHz stretch figure, and the switch was widened.
       Project row ``track_bandwidth_hot_low_supply``: 1165 MHz. Met.
   * - B4
     - The stretch wake-up cannot be met with SETTLE = 40.
     - Minor
     - MIN_SETTLE and the benches' SETTLE are 24 cycles.
     - wakeup: 0.53 us at every corner. Met.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - CKIN falls 25 ns before release; the synchroniser delivers that fall after
       release and READY rises while OUT holds the off-grid sample.
     - Moderate
     - In RUN the sequencer ignores synchronised CKIN falls for the first three CLK_SYS
       cycles after CK_RELEASE rises, which covers the two-flop delay and the release's
       own path to PHI.
     - ``make test-rtl`` sweeps the CKIN fall from 60 ns before to 60 ns after release in
       5 ns steps and checks that every READY follows a fall after release: passes, and
       fails 8 checks with the guard removed. The sequencer bench around the model
       (seqbench) sweeps the same range, checks that READY follows a fall after release
       and that OUT lies within 1 mV of the held sample once READY is high: 0 failures.
       With the guard at 0 it counts 27 failures (a mutated copy, not committed).

Found in simulation
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - S1
     - VDDA at 0 V, RAIL at 1.98 V, ff_hot: every driver of ENA sits on VDDA, leakage
       lifts ENA to 0.27 V and the footswitch draws 0.99 uA from RAIL.
     - Serious
     - A keeper of two 0.42/20 NMOS from ENA to VSSA, gated by RAIL.
     - ``supply_order_no_vdda``: 16.3 nA at ff_hot. Met.
   * - S2
     - PMOS wells on RAIL couple the rail tone into the floating hold node, and every
       held sample of an aliased tone reads about 6 % low (alias1g -1.01 dB). Wells on
       HOLD instead couple PHIB through the gate-to-bulk capacitance and give a +66 mV
       pedestal.
     - Serious
     - Wells on MID; C2 trimmed for the junctions that left the C1 side. The wells later
       moved to a filtered RAIL node (finding C2).
     - alias1g -0.34 dB, alias100m -0.24 to -0.34 dB over the corners. Met.
   * - S3
     - About 65 ns after EN, as the enable reaches the buffer, OUT steps to 1.16 to
       1.29 V over the corners for under 5 ns (wakeup bench waveform, extracted core).
       The start-up injector pulls VBP 1 V past its operating point, so the output
       source runs at four times its current, while STAGE1 is clamped to VSSA and the
       output sink cannot conduct.
     - Minor
     - Injector cut from 1/1 to 0.42/10, about the reference current. STAGE1 clamped to
       VDDA instead, so the sink holds OUT low asleep and conducts at wake-up, with a
       footswitch under the mirror loads to stop the input pair conducting backwards.
       Notes in ``doc/failures/``: bias injector overshoot, buffer wake-up clamp.
     - Project rows ``wakeup_out_excess``: 24.0, 21.7 and 28.0 mV at tt, ss_cold and
       ff_hot, against 50 mV, and ``wakeup_vbp_undershoot``: 0.149, 0.169 and 0.118 V,
       against 0.3 V (wakeup, extracted sampler and bias, buffer schematic). Met.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - C1
     - Pedestal at ff, 3.6 V, -40 C: \|mean\| + 3 sigma of 27.8 mV over 30 samples,
       against 25 mV. The switch charge split grows with VDDA and cold, and the 4/1
       mirror load of the buffer has nearly the input pair's gm.
     - Serious
     - Pass-gate NMOS cut to 20/0.5 with a 10/0.5 dummy, so the residual of the uneven
       split halved, and then widened to 24/0.5 with a 12/0.5 dummy for the track
       bandwidth at the hot, low-supply crossing. Mirror load 15/5, at a lower gm/Id, with the Miller
       nulling resistor raised to about 10 kohm to keep the phase margin. Notes in
       ``doc/failures/``: sampler charge split, buffer mirror pole.
     - Locked row ``pedestal``: 15.2, 15.0 and 15.7 mV at tt, ss_cold and ff_hot.
       Project row ``pedestal_fast_cold`` (ff_hot at -40 C, 30 samples): 16.6 mV.
       Both under the 20 mV aim. Met.
   * - C2
     - Under the 1 GHz tone HOLD rose 0.8 to 2.3 mV over each hold.
     - Moderate
     - An integration error that follows the time step, driven by p+ junctions on HOLD
       in a well that carried the tone, plus about 0.1 mV of real coupling as MID
       recovered. The PMOS well now sits on RAIL through 100 kohm and 0.3 pF, and the
       PMOS shrank to 4/0.5. Note in ``doc/failures/``: sampler hold drift.
     - Project row ``hold_move`` on alias1g: 0.042 mV at tt, against 0.3 mV. alias1g
       prints the start-of-hold fit (+0.16 dB) beside the end-of-hold (+0.18 dB) and
       whole-waveform (-0.34 dB) fits. Met.
   * - C3
     - VDDD drew 93.8 nA asleep at ff_hot through two minimum-length 1.8 V PMOS.
     - Moderate
     - Both PMOS at l = 0.25 with widths raised by 5/3 (5.6/0.25 and 1.4/0.25). Note in
       ``doc/failures/``: clock driver VDDD leakage.
     - Project row ``vddd_powerdown``: 0.05 nA at ff_hot, against 20 nA. The PHIB lag
       (``driver_skew``) stays at 8.2 to 10.5 ps. Met.
   * - C4
     - Extraction moves the divider's compensation, which was trimmed on the schematic.
     - Moderate
     - C2 retrimmed on the extracted sampler and buffer, from 30.2 to 29.66 um square,
       and the HOLD and VBP wire estimates removed. The extracted sampler puts 52 fF on
       HOLD, of which about 45 fF is what Magic gives any generated MIM of that size
       between its own plates (``doc/blocks.md``).
     - Project row ``divider_compensation`` on trackbw, the 50 MHz gain against the
       1 kHz gain: -0.001, +0.045 and -0.046 dB at tt, ss_cold and ff_hot. alias100m:
       -0.29, -0.24 and -0.34 dB. trackbw: 1854, 1888 and 1905 MHz. Met.
   * - C5
     - A CKIN edge on a CLK_SYS edge stopped the wake-up transient with "timestep too
       small".
     - Minor
     - The stop was not reproduced with this harness: wakeup runs at tt with the first
       CKIN edge at 105, 105.1, 115, 115.05 and 115.1 ns all completed, as did a run
       with a 1002.5 ns period and a 100 ns delay to 9 us (``signoff sim`` of wakeup
       with ``--at ck_delay``, scratch runs). The harness was therefore not changed.
       Other periods and delays were not run.
     - Project row ``wakeup_coincident_edges`` (CKIN rises at 115 ns, on a CLK_SYS
       fall): 0.53 us at tt. Met.

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - D4
     - The model has no kickback term, its one feedthrough mixes the path from MID with
       the sampler's filtered well, and asleep it holds MID and HOLD at a quarter of
       RAIL.
     - Moderate
     - A kickback term, kickback · d(OUT − HOLD) in hold, from the holdstep bench with
       both feedthrough paths taken out; feedthrough from MID and from a well node that
       follows RAIL through its filter, each from an AC run in hold with HOLD at its
       held level; MID and HOLD at RAIL and OUT at 0 V asleep. Notes in
       ``doc/failures/``: model agreement, kickback read with the well, parameter decks.
     - Project row ``model_agreement_tight`` (±0.2 dB): +0.070, +0.085 and +0.129 dB at
       tt, ss_cold and ff_hot (``signoff sim`` of model at each corner). Sweep at tt with
       seven transistor points from 100 MHz to 2 GHz (``make model-sweep``): within
       0.12 dB to 1.4 GHz, 0.32 dB low at 2 GHz. Met at 400 MHz, open at 2 GHz.
   * - D9
     - The C2 fault moves the model's ratio_hf, but no row on a model figure shows it.
     - Minor
     - The model bench prints flat_db = 20 log10(ratio_hf / ratio_dc) from the model's
       own values, and the fault ``divider_c2_digits_model`` names its row.
     - Project row ``model_divider_flatness`` (±0.1 dB): -0.001, +0.046 and -0.046 dB.
       With the patch applied, +0.653 dB at tt, so the row fails (``signoff sim`` of
       model on a patched copy). Met.
