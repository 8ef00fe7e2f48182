Design review
=============

The plan was reviewed before any circuit was drawn, and again for a second set of cases
found by reading the plan and the specification. Findings met later in simulation are
added below them. Each row names the failing case, its severity, the fix or the reason
for none, and the test or run that answers it. Figures are at the typical corner unless a
corner is named, with the sampler, buffer and bias extracted from their layouts and the
divider and clock driver simulated as schematics. Unless the row says otherwise they come
from the bench named in the last column at tt, ss_cold and ff_hot. The rows of the ground
channel give the figures of the whole CI on a fresh clone of the design as committed with
this table (the run that README's tables name); the earlier rows give the figures of their
own time, and the rows they name are held by the same CI.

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
     - Input pair of 30 um^2 a device. Chold of 1.8 pF, a 30/0.5 NMOS switch and a
       1.68/0.5 PMOS with half-size dummies (findings C1, C2 and D3).
     - Project rows ``hold_coupling`` (alias1g) and ``hold_coupling_step`` (holdstep),
       measured from 1 ns after PHI falls (finding D3): 1.39, 1.21 and 1.86 %, and
       2.49, 2.24 and 2.80 % at tt, ss_cold and ff_hot. Met.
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
     - Project row ``driver_skew``: 4.9 to 10.9 ps over the corners on the drawn driver.
       Pedestal row: \|mean\| + 3 sigma of 12.4 to 13.2 mV over the corners, against
       25 mV, every leaf extracted. Met.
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
     - Locked row ``pedestal``: -15.0, -13.9 and -16.9 mV at tt, ss_cold and ff_hot on
       the 1.8 pF sampler. Project row ``pedestal_fast_cold`` (ff_hot at -40 C, 30
       samples): -19.7 mV. Both under the 20 mV aim. Met.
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
       (``driver_skew``) stays at 4.9 to 10.9 ps on the drawn driver. Met.
   * - C4
     - Extraction moves the divider's compensation, which was trimmed on the schematic.
     - Moderate
     - C2 retrimmed on the extracted sampler and buffer, from 30.2 to 29.66 um square,
       and the HOLD and VBP wire estimates removed. That extraction carried Magic's
       plate term of the hold capacitor and a doubled dummy junction on HOLD, which
       findings D1 and D2 took out; C2 is now trimmed on the project's extraction.
     - Superseded by D1 and D2, whose row gives the figures.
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
   * - D1
     - Magic's extraction puts about 45 fF on HOLD that the layout does not have: metal 4
       over metal 3 counted across the hold capacitor's top plate, which shields the two
       (44.7 fF on a lone generated 22.4 um MIM). C2 was trimmed against it.
     - Serious
     - ``tools/watrail_extract.py`` extracts each drawn block from Magic at build time and
       drops the plate-to-plate term of each generated MIM cell, keeping the wiring's
       coupling beyond the plate. The buffer and bias sign off on it through their
       ``extracted`` keys; signoff refuses it for the sampler, whose plate terms are more
       than half of all Magic finds there (``signoff/pending``, both ``tool:`` items), so
       the command benches trackbw_project and model swap it in
       (``tools/project_cells.py``). C2 retrimmed on it with the 1.8 pF sampler, from
       29.66 to 22.24 um square. Notes in ``doc/failures/``: divider trim on the
       project's extraction, model on signoff's extraction.
     - Unit test on a lone 22.4 um MIM (``tests/test_extract.py``: the device alone
       within 1 fF, 44.7 fF removed) and on a missing or garbled extraction. Project row
       ``divider_compensation`` on trackbw_project: -0.004, +0.043 and -0.052 dB at tt,
       ss_cold and ff_hot; -0.066 to +0.052 dB at the seven crossings (``make crossings``). Met.
   * - D2
     - A shorted dummy gets the whole HOLD net's diffusion (as = 13.92 against its own
       1.74 um2), so HOLD's junction capacitance is counted about twice.
     - Moderate
     - The same script gives each device whose source and drain are one net the area
       and perimeter of its own strips (2.175 um2 on each 7.5 um half of the present
       dummy, where signoff's extraction gives one half 15.225 um2 and the other none).
     - Unit test on the sampler's dummies (``tests/test_extract.py``), and the D1 row.
       Met.
   * - D3
     - ``hold_coupling`` averaged HOLD from 10 to 20 ns after the hold edge, when most of
       the buffer's kickback is over, and ran at tt only; from 1 ns the same waveform
       gave 3.1 %, and a DC step at ff_hot 4.5 %.
     - Serious
     - The row reads HOLD from 1 ns after PHI falls to the end of the hold against HOLD
       minus OUT at that instant, on alias1g and on the holdstep bench's rail steps, at
       every corner. On the 1 pF sampler the step gave 6.3 % at tt. The sampler went to
       a 1.8 pF hold capacitor, a 30/0.5 switch and a 1.68/0.5 PMOS with one HOLD strip,
       and HOLD's bar was drawn away from the filtered well (three attempts with their
       figures in ``doc/failures/``: sampler hold coupling). C2 and the PHI pull-down
       were retrimmed.
     - Project rows ``hold_coupling``: 1.39, 1.21 and 1.86 %, and ``hold_coupling_step``:
       2.49, 2.24 and 2.80 % at tt, ss_cold and ff_hot, against 3.5 %; holdstep at the
       crossings 2.19 to 2.90 % (``make crossings``). Met.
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
     - Project row ``model_agreement_tight`` (±0.2 dB): +0.095, +0.175 and +0.068 dB at
       tt, ss_cold and ff_hot (``signoff sim`` of model at each corner, every drawn block
       on the project's extraction). Sweep at tt with
       seven transistor points from 100 MHz to 2 GHz (``make model-sweep``): within
       0.18 dB to 1.4 GHz, 0.2004 dB low at 2 GHz. Met at 400 MHz, missed by
       0.0004 dB at 2 GHz.
   * - D5
     - OUT reached 1.23 V at wake-up, above its own hold node: the start-up injector
       pulled VBP 1 V past its operating point while STAGE1 was clamped to VSSA and the
       output stage's sink was off.
     - Serious
     - Injector 0.42/10, which sinks about the reference current and stops before VBP
       overshoots; asleep, a PMOS clamp holds STAGE1 at VDDA so that the sink holds OUT
       at VSSA, and an 8/0.5 footswitch opens the mirror loads' common source. Notes in
       ``doc/failures/``: bias injector overshoot, buffer wake clamp.
     - Project rows on wakeup, OUT over HOLD from ENA to READY: 21.7, 19.9 and 33.2 mV
       (``wakeup_out_excess``, at most 50 mV), VBP below its settled level: 0.145, 0.166
       and 0.113 V (``wakeup_vbp_undershoot``, at most 0.3 V) at tt, ss_cold and
       ff_hot. Wake-up 0.53 us. Met.
   * - D6
     - VSSA was an ideal ground in both harnesses.
     - Moderate
     - VDDA and VDDD reach the macro through 1 ohm and 0.5 nH, VSSA through 0.5 ohm and
       0.5 nH (``bench/watrail_wake.inc``, ``bench/watrail_awake.inc``). The track gain
       and the 1 GHz reference read HOLD against VSSA.
     - Rerun at tt on the 1 pF sampler, the same circuit in the old and the new harness
       (``signoff sim`` of each bench): pedestal mean +1.53 to -3.03 mV over 30 samples
       (sigma 3.52 and 3.51 mV), wake-up 0.530 to 0.527 us, alias1g -0.337 to +0.273 dB
       with HOLD against node 0 as the reference. On the present design the pedestal
       reads -16.9 mV at ff_hot and alias1g -0.35 dB at tt. Recorded.
   * - D7
     - HOLD and VBP wires were in no netlist; the buffer's mirror loads were neither
       interleaved nor flanked by dummies; a metal 2 stub on ENA floated; the layout
       pictures clipped port names.
     - Moderate
     - HOLD (10 fF) and VBP (20 fF) estimates back in ``netlist/watrail.spice`` until a
       top cell joins the blocks; the load row drawn as dummy, A, B, B, A, dummy in one
       diffusion; the stub gone; ``tools/layout_png.py`` labels each port beside the
       cell's edge. Note in ``doc/failures/``: buffer load dummies.
     - LVS of the redrawn buffer (``signoff run signoff/watrail_buffer.toml``: match,
       phase margin 77.6, 85.5 and 70.6 deg), pedestal rows as in C1. Met.
   * - D8
     - About 1.5 MB of synthetic waveforms were committed in ``tests/cases/``.
     - Minor
     - ``tests/cases/make_cases.py`` writes them into a temporary folder when the tests
       run (``tests/conftest.py``); the files are out of the repository.
     - ``make test``. Met.
   * - D9
     - The C2 fault moves the model's ratio_hf, but no row on a model figure shows it.
     - Minor
     - The model bench prints flat_db = 20 log10(ratio_hf / ratio_dc) from the model's
       own values; the bench model_divider runs the parameter script's AC deck alone and
       prints the same figure for the row, and the fault ``divider_trim_digits_model``
       names that row.
     - Project row ``model_divider_flatness`` (±0.1 dB): -0.004, +0.043 and -0.052 dB
       on the one-channel design. With the patch of that time (C2 of 22.24 um typed
       24.22 um), -0.376, -0.335 and -0.413 dB, so the row failed (``signoff sim`` of
       model_divider on a patched copy). With the divider drawn, the fault
       ``divider_trim_drawn_model`` draws the trim part of C2 as 12.1 um for 10.1 um
       (``signoff sim`` of model_divider at tt on the patched layout read -0.1275 dB), and
       the CI's faults check finds the row failing with it. A trim typed wrong in the
       schematic alone (``divider_trim_digits``) now fails the divider's LVS. Met.
   * - D10
     - trackbw took RAIL against the bench's ground, so VSSA's bounce read the track
       bandwidth 17 to 22 % high.
     - Minor
     - RAIL is taken against VSSA, as HOLD is.
     - trackbw: 1763 to 1827 MHz, 1099 at the crossing. Met.

Ground channel
--------------

The plan for the ground channel was reviewed before it was built (findings G1 to G6). G5
belongs to the random-sampling mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - G1
     - A two-leg ground divider between RAIL and GRAIL weights GRAIL about 0.44 above its
       corner against 0.75 at DC, because the sampler's load returns to VSSA.
     - Serious
     - ``watrail_gdivider`` has three legs of one time constant, to RAIL, GRAIL and VSSA,
       with the load inside the VSSA leg's Cg and an 11.1 um trim, set on the project's
       extraction.
     - Project row ``ground_divider_flatness`` (±0.1 dB, GRAIL to HOLDG at 50 MHz against
       1 kHz, groundbw_project): +0.003, +0.025 and -0.020 dB at tt, ss_cold and ff_hot, the divider drawn. Locked rows ``ground_alias_100mhz``:
       -0.27, -0.22 and -0.31 dB, ``ground_alias_1ghz``: -0.42 dB at tt, every leaf
       extracted. The planted fault
       ``gdivider_trim_drawn`` (trim drawn 13.1 um, -0.110 dB at tt in ``signoff sim`` of
       groundbw_project on the patched layout) fails the flatness row, and
       ``gdivider_trim_digits`` (trim typed 17.1 um) fails the ground divider's LVS. Met.
   * - G2
     - An output that follows its hold node cannot stay under 0.75 V at wake-up.
     - Moderate
     - The wake-up rows bound each output's excess over its own hold node, and VBP's
       undershoot.
     - Project rows ``wakeup_out_excess`` 21.3, 17.7 and 29.9 mV and ``wakeup_outg_excess``
       29.2, 23.8 and 35.7 mV (at most 50 mV), ``wakeup_vbp_undershoot`` 0.118, 0.146 and 0.079 V (at most 0.3 V),
       every leaf extracted.
       Met.
   * - G3
     - The channels' hold instants differ with their input levels, so a skew budget
       between them cannot hold.
     - Moderate
     - The rail tone's leak into 2 (OUTG - OUT) is judged instead. The first cut kept
       8.9 % of a 1 GHz rail tone, because the two dividers presented 2.07 and 7.36 pF to
       their samplers and the track poles differed by a third; the rail divider now uses
       the ground divider's capacitors (``doc/failures/ground-channel-matching.md``).
     - Project rows ``ground_leak_100mhz`` (alias100m, every corner): 0.78, 1.04 and 0.64 %, and
       ``ground_leak_1ghz`` (alias1g, tt): 0.89 %, against 5 %, every leaf extracted. On the
       whole macro's extraction ``ground_leak_100mhz_macro`` reads 0.75, 0.96 and 0.58 %. Met.
   * - G4
     - The GRAIL footswitch's Vgs reaches the negative peak of the core's ground bounce
       while the macro sleeps.
     - Moderate
     - The power-down bench takes a ``grail_tone`` parameter, a 100 MHz tone on GRAIL.
     - ``powerdown_current`` 51.9 nA and project row ``powerdown_grail_tone`` (50 mV)
       56.6 nA at ff_hot, against 100 nA. Met.
   * - G5
     - The random-sampling sketch would alias on its own fine grid.
     - Serious
     - Belongs to the random-sampling mode.
     - Not built; the mode is reviewed again before it is built.
   * - G6
     - The three-leg divider as first written needed a negative trim capacitor.
     - Moderate
     - Cg is larger than the load on MIDG. With the 1.8 pF hold capacitor that load is
       about 2.06 pF, not the 1.28 pF of the plan, so Cg is two 24 um squares (about
       2.34 pF) and Rg two 5 kΩ units.
     - The trim (11.1 um) is positive and ``ground_divider_flatness`` is met as in G1.
       Met.

Building the channel brought three further findings, each with its note in
``doc/failures/ground-channel-matching.md``: the track bandwidth at ss, 3.0 V, 85 C fell to
744 and 722 MHz once the channels were matched, and the switch went to 44/0.5
(``track_bandwidth_hot_low_supply`` 1108 MHz, ``ground_track_bandwidth_hot_low_supply``
1055 MHz, against 1000 MHz); the ground channel's pedestal at ff, -40 C read -28.5 mV
because VSSA rang on its package inductance while PHI fell, and the macro gained 50 pF of
decoupling (``ground_pedestal`` -17.6, -15.7 and -20.1 mV, ``ground_pedestal_fast_cold`` -21.3 mV,
against 25 mV); and with R1 C1 at 35 ns the first sample after the clock release sat
2.8 mV from the later ones, so R1 went to two strings of three units and R2 to two units in parallel
(``wakeup`` 0.531, 0.530 and 0.532 us).
