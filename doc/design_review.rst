Design review
=============

The plan was reviewed before any circuit was drawn, and again for a second set of cases
found by reading the plan and the specification. Findings met later in simulation are
added below them. Each row names the failing case, its severity, the fix or the reason
for none, and the test or run that answers it. Figures are from the schematic, at the
typical corner unless a corner is named. Unless the row says otherwise they come from the
whole ``signoff run signoff/watrail.toml`` that ``.ci/run`` makes, by the bench or project
row named in the last column.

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
       later: 20.4 nA at ff_hot. Met.
   * - L2
     - VDDA and RAIL up with VDDD at 0 V: the enable shifter settles at either rail and
       can turn the macro on.
     - Serious
     - The enable channel defaults off: a keeper holds the ENA side low whenever neither
       input drives, and draws current only while ENA is high.
     - Project row ``supply_order_no_vddd`` (supplyorder bench): 0.11 nA at ss_cold,
       20.9 nA at ff_hot. Met.
   * - L3
     - VDDA at 0 V and RAIL at 1.98 V: p+ on MID and HOLD in VDDA wells back-powers VDDA
       through the divider.
     - Serious
     - No p+ diffusion on MID or HOLD sits in a VDDA well. The wells first went on RAIL
       and now sit on MID (finding S2). The footswitch gate also needed a keeper
       (finding S1).
     - Project row ``supply_order_no_vdda``: 16.3 nA at ff_hot, 0.61 nA at ss_cold. Met.
   * - L4
     - CK_RELEASE rises while CKIN is low, so the first hold is off the sampling grid and
       READY would claim a wrong sample.
     - Moderate
     - Release takes effect at once, and READY rises only after the first synchronised
       CKIN fall after release.
     - The wakeup bench releases just after a CKIN fall, the longest EN-to-READY case.
       The alias run that releases at three points of the CKIN low phase is not built
       yet and is listed in ``signoff/pending``.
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
     - Chold of 1 pF, switch and dummies scaled to 40/0.5 and 20/0.5, input pair of
       30 um^2 a device.
     - Project row ``hold_coupling``, measured on the alias1g waveform with HOLD
       averaged over 10 ns at each end of the hold: 0.65 % at tt. Met.
   * - O2
     - With a long track phase the pad returns to the track value every period, and an
       end-of-hold fit cannot see it.
     - Serious
     - Track pulse of 50 ns. The row's figure is a fit to the whole OUT waveform, with
       the end-of-hold fit printed beside it.
     - alias1g: whole -0.62 dB, end of hold -0.10 dB. alias100m prints both at every
       corner. Met.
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
     - Project row ``driver_skew``: 9.1 to 10.1 ps over the corners. Pedestal row:
       \|mean\| + 3 sigma of 23.1 to 23.8 mV over the corners, against 25 mV. Met.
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
     - powerdown at ff_hot: VDDA 5.7 nA, RAIL 14.8 nA, VDDD 94 nA, bias 0.9 nA. The
       flow's leakage report of the sequencer is not built and is listed.
   * - B2
     - The bias start-up fights the power-down clamps and injects all the time.
     - Serious
     - Series switches on ENA or ENAB in the start-up's sense branch and injector.
     - powerdown prints the bias block at 0.87 nA at ff_hot; biasstart 7.0 uA at
       ss_cold. Met.
   * - B3
     - Track bandwidth and footswitch budgeted at ss_cold rather than at 3.0 V, 85 C.
     - Moderate
     - Switches sized at the hot, low-supply crossing.
     - trackbw: above 3 GHz at the three corners. The run at the crossing itself is
       part of the crossing runs, not built yet and listed.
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
       fails 8 checks with the guard removed. The sweep inside the sequencer bench
       around the model is listed with that bench.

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
     - Wells on MID; C2 trimmed for the junctions that left the C1 side.
     - alias1g -0.62 dB, alias100m -0.47 to -0.62 dB over the corners, pedestal 5.2 mV
       nominal at tt (``signoff sim`` of pedestal with ``--samples 0``). Met.
