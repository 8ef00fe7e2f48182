# Blocks

The analog macro `watrail` (`netlist/watrail.spice`) instantiates seven leaf subcircuits,
the sampler and the buffer twice (once a channel), and adds the loads of the wires between
the blocks, taken from the assembled macro. Each leaf is one file in `netlist/`, with the reason for each
device size beside the device.

| block | ports | function |
|---|---|---|
| watrail_divider | RAIL MID FOOT ENA VSSA | R1 of two strings of three 5 kΩ res_high_po units, R2 of two units in parallel, each 2.85 um wide (R1 C1 about 17 ns); C1 of two 24 um MIM squares, C2 of four 24 um squares and a 10.1 um trim on cap_mim_m3_1, straight to VSSA, C2 reduced by the load on MID in track and trimmed on the project's extraction of the sampler, buffer and bias; 400/0.5 footswitch; ENA keeper gated from RAIL |
| watrail_gdivider | RAIL GRAIL MIDG ENA VSSA | legs from MIDG to RAIL (two units, two 24 um squares), to GRAIL (one unit through a 400/0.5 footswitch with its source on GRAIL, four 24 um squares straight to GRAIL) and to VSSA (two units through a 200/0.5 footswitch, an 11.1 um trim), Cg about 2.34 pF and a time constant near 23 ns |
| watrail_clkdrv | CKIN CKREL ENIN VDDD VDDA VSSA PHI PHIB ENA ENAB | CKIN or not CKREL in 1.8 V gates, cross-coupled shifter, PHI and PHIB from one shifter output for both samplers; enable shifter that defaults off without VDDD |
| watrail_sampler | RAIL MID HOLD PHI PHIB VSSA | 44/0.5 NMOS (four fingers) and 1.68/0.5 PMOS (two fingers) pass gate, half-size dummies on the HOLD side (two 11/0.5 and two 0.42/0.5 halves), PMOS well on RAIL through a 100 kΩ and 0.3 pF filter, 1.8 pF MIM hold capacitor (30 um square) |
| watrail_buffer | INP INN OUT VBP ENA ENAB VDDA VSSA | two-stage Miller op-amp, PMOS input pair of 30 um² a device, 0.45 pF Miller capacitor with a res_high_po nulling resistor; in power-down STAGE1 is held at VDDA so that the output stage's sink holds OUT at VSSA, and an 8/0.5 footswitch opens the mirror loads' common source |
| watrail_bias | ENA ENAB VBP VBN VDDA VSSA | 10 uA beta multiplier with a res_high_po source resistor, start-up with series switches and a 0.42/10 injector that sinks about the reference current, power-down clamps; feeds both buffers |
| watrail_decap | VDDA VSSA | about 50 pF of thick-oxide NMOS in inversion (840/20 in 42 fingers), which keeps the PHI edge's current on the die |

The two dividers share their capacitors, so MID and MIDG present the same capacitance
(about 7.3 pF) to their samplers in track, and both channels track a tone with the same gain
and phase. The ground channel's first cut, with the rail divider's 22.4 um capacitors, kept
too much of a 1 GHz rail tone in the ground estimate, and its pedestal missed at ff, -40 C
(`doc/failures/ground-channel-matching.md`).

The buffer brings its inverting input out as INN. The macro ties INN to OUT, so the buffer
senses at the pad, and the bufloop bench breaks the loop there with Tian's method.

At wake-up each hold node falls from RAIL to its track level with its divider's time
constant (about 17 ns for HOLD and 23 ns for HOLDG), while the bias starts and the buffers'
outputs come up from VSSA. The bias injector sinks only about the reference current, so VBP
falls at most 0.146 V below its settled level. The buffers' output sinks are already on when
ENA rises, because STAGE1 starts at VDDA, so each output comes up to its hold node with the
loop closed. From ENA to READY the largest excess of OUT over HOLD is 21.3, 17.7 and 29.9 mV,
and of OUTG over HOLDG 29.2, 23.8 and 35.7 mV, at tt, ss_cold and ff_hot (the wakeup bench in
the whole CI, every leaf extracted). The rows `wakeup_out_excess`,
`wakeup_outg_excess` and `wakeup_vbp_undershoot` hold them. The bias and buffer notes in
`doc/failures/` give the earlier behaviour.

The sampler's PMOS well sits on RAIL through a low-pass filter (100 kΩ of res_high_po and
0.3 pF of MIM, a corner near 5 kHz). The well is then quiet at the tone's frequency, so its
junctions neither couple the tone onto HOLD (finding S2) nor reverse-bias from MID, and its
p+ on MID and HOLD never sits in a VDDA well (finding L3). The wells first sat on RAIL
directly and then on MID; the hold-drift note in `doc/failures/` gives the reason for the
filter.

## Drawn blocks

Every leaf is drawn by one Magic script in `layout/`, which places the kit's generated
devices and draws the wires by hand with the primitives of `layout/common.tcl`. Every row of
`signoff/watrail.toml` runs on the extracted leaves. The buffer, bias, driver and decoupling
capacitor are simulated on the project's extraction (`tools/watrail_extract.py`). signoff
refuses that extraction for the sampler and both dividers, whose MIM plate terms are most
of what Magic finds, so those three run on signoff's own extraction, and the command benches
named in `signoff/pending` read their figures again on the project's.

| block | size (um) | matching |
|---|---|---|
| watrail_sampler | 63.6 × 37.4 | pass gate and dummy halves mirrored about the group's centre line, a HOLD strip of both switches; clocks, MID and the well leave to the left, HOLD to the right |
| watrail_buffer | 57.0 × 36.6 | input pair of 10/1.5 fingers in the order dummy, INN, INP, INP, INN, dummy in one well on TAIL; mirror loads of 7.5/5 fingers in one diffusion under it, in the order dummy, xmload1, xmload2, xmload2, xmload1, dummy |
| watrail_bias | 56.6 × 30.7 | pair row of dummy, B B A B B, dummy over the source resistor |
| watrail_divider | 58.0 × 141.4 | resistor row dummy, R1, R1, R2, R1, R1, R2, R1, R1, dummy, symmetric about its centre; C1 and C2 side by side in two mirrored columns, top plates facing the gap where MID rises |
| watrail_gdivider | 63.6 × 121.7 | resistor row dummy, xr1b, xr3a, xr2, xr3b, xr1a, dummy; the six 24 um capacitors side by side in two columns of three |
| watrail_clkdrv | 80.0 × 83.0 | PHI and PHIB paths mirrored about the cell's centre line; the 1.8 V gates in their own VDDD well, 2.8 um from the thick-oxide devices |
| watrail_decap | 299.0 × 78.0 | six 7-finger devices of 20 um squares in two columns of three rows |

Each divider's resistor units are one row of generated res_high_po units with a dummy unit at
each end, whose both ends sit on VSSA, so that LVS drops them. The footswitches' source
strips run straight down to the VSSA strap, and their drains sit on metal-2 bars 1.8 um
(rail divider) and 2.6 um (ground divider) wide. RAIL and MID (MIDG) leave each divider's
bottom edge at the x of the sampler's pins, so that the macro joins them with straight
wires, and GRAIL leaves the ground divider's right edge on 3 um of metal 3. The MIM
capacitors keep the generator's full top-plate contact cover. Contacts over part of each
plate would have cut Magic's false plate term and let signoff accept the project's
extraction, but the change served only the check and was not kept
(`doc/failures/layout-watrail_divider-plate-artefact.md`).

The clock driver's output stages peak at 16.4 mA at ff_hot and carry under 0.4 mA rms in
the driver bench. PHI and PHIB leave the bottom edge on 3 um pins, the drain straps are
2.5 um of metals 2 and 3 with five via rows, and the VSSA and VDDA strips are 3 um wide,
within the kit's average limits. The wiring of the drawn driver slows ckn more than ckp,
so the branch inverter's NMOS (xm23) is 33 um where the schematic alone needed 30.5 um
(`doc/failures/layout-watrail_clkdrv-phib-lag.md`). PHIB then lags PHI by 8.5, 4.9 and
10.9 ps at tt, ss_cold and ff_hot in the driver bench.

The decoupling capacitor's gates are joined on metal-2 bars above and below each row, its
sources, drains and rings on a metal-2 bar through each row's middle, and both run to metal-3
ports along its bottom (VSSA) and top (VDDA) edges. Its own configuration,
`signoff/watrail_decap.toml`, holds its extracted capacitance at 1 MHz at 45 pF or more.

The buffer is drawn in three rows. The bottom row holds the footswitch, the load row, the
output sink and the OUT clamp, and the pair row sits over the load row with both centred on
the TAIL riser. The top row holds the STAGE1 clamp, the tail source and the output source in
one VDDA well. The Miller capacitor and the nulling resistor stand on the right, with OUT and ENAB
on the right edge and INP, INN, ENA and VBP on the left. The load row's dummies have their
gates on VSSA and both strips on MIRROR, so they carry no current and leave no path round
the footswitch. In the pair row the two fingers of each device are separate cells, each
with its own source and drain strips, and the schematic gives them that area.

OUT is 0.5 um wide on metals 2 and 3 from the sink's drains to the capacitor's bottom plate,
the source's drains and the pin, and VDDA and VSSA are 1 um straps. The pad's largest
current in the wakeup bench above is about 150 uA (1 pF times OUT's steepest slope). The kit's average limits at a 90 C junction are
2.8 mA/um on metals 1 and 2, 6.8 mA/um on metal 3 and 0.29 mA for each via1.

The extraction lowers the phase margin from 80.8, 88.5 and 73.9 deg on the schematic to
77.5, 85.5 and 70.6 deg at tt, ss_cold and ff_hot (`signoff run signoff/watrail_buffer.toml`,
and its bufloop bench under `signoff sim --schematic`). MIRROR (28 fF of wiring), STAGE1
(25 fF) and TAIL (50 fF, mostly the pair well) each take 1 to 1.5 deg of that at ff_hot,
which is what bufloop gains when the net's wiring is struck from the extraction.

Both dividers' trim capacitors are set on the project's extraction of the sampler, buffer
and bias (`tools/watrail_extract.py`), so that RAIL to HOLD and GRAIL to HOLDG at 50 MHz
equal their 1 kHz gains at tt. The trackbw and groundbw benches print those ratios
(`flat_db`), the command benches trackbw_project and groundbw_project run them on the
project's extraction, and the project rows `divider_compensation` and
`ground_divider_flatness` hold them within ±0.1 dB at every corner.

The sampler carries HOLD on few p+ strips, because its PMOS well follows the rail with a
30 ns time constant and moves during the hold after a rail step. The PMOS is two 0.84 um
fingers around one shared HOLD strip, and its dummy halves are at the least width of the
device. HOLD's metal2 bar runs 1.6 um from the well, with the MID bar between them, and
the well leaves the outer PMOS ring at its far corner. The project's extraction gives
0.76 fF from HOLD to the well, against 1.63 fF in the first layout.

Note that Magic extracts a generated MIM with about 84 aF/um² between its plates beyond
the device (79.0 fF on the 30 um hold capacitor), which looks like the metal4 over the top
plate counted against the bottom plate. The project's extraction drops it, and signoff's
own extraction, on which the other rows run, keeps it on HOLD.

## The assembled macro

`layout/watrail.tcl` places the leaves and draws the nets between them. The macro is
362.0 × 288.0 um. The decoupling capacitor lies along the pad side, with OUT, RAIL, GRAIL,
OUTG, VSSA and VDDA on the bottom edge. Above it the rail channel's buffer and sampler sit
left of the axis and the ground channel's right of it, mirrored, with the bias between the
samplers. A band of metal-2 tracks above them carries VBP, ENA, ENAB, PHI and PHIB across
both channels and RAIL on metal 4. The dividers sit over their samplers, with their RAIL and
MID pins straight above the sampler's, and the clock driver between them, with PHI and PHIB
side by side on the axis, so both samplers are reached over mirrored wires of equal length.
CKIN, CKREL, ENIN and VDDD leave the top edge. VSSA and VDDA run as metal-4 straps up the
left and right edges and as metal-1 and metal-2 straps along the leaves' bottom and top
edges. The driver's VDDA strip reaches the right edge on metal 5 above the end of GRAIL.
RAIL and GRAIL rise from the bottom edge on metal 5, RAIL on the axis over the decoupling
capacitor and the bias, GRAIL in the ground channel's gap between sampler and buffer.

The wires between blocks carry the loads that `netlist/watrail.spice` holds for the
configurations that simulate the leaves, from `tools/watrail_extract.py --wires`, which
extracts the macro's own wires with its instances removed.

| net | load (fF) | net | load (fF) |
|---|---|---|---|
| HOLD | 1.3 | HOLDG | 1.5 |
| MID | 2.1 | MIDG | 2.1 |
| PHI | 23.3 | PHIB | 22.3 |
| ENA | 41.0 | ENAB | 48.3 |
| VBP | 30.5 | OUT, OUTG | 23.2, 23.4 |

The macro's configuration, `signoff/watrail_macro.toml`, checks its DRC, LVS and LEF and
runs the 100 MHz alias rows, the rail's leak into the ground estimate and PHIB's lag on its
whole flat extraction, signoff's own. Its LVS compares the layout with `netlist/watrail.spice`
less its wire loads (`make build/netlist/watrail.spice`). That extraction holds capacitance
only, so both samplers hang on one PHI node and one PHIB node, and the lag is the same at
each of them.

## Sequencer

`rtl/watrail_seq.sv` wakes the macro. EN low, or RST_N low, clears it asynchronously.

| state | EN_ANALOG | CK_RELEASE | READY | leaves when |
|---|---|---|---|---|
| OFF | 0 | 0 | 0 | EN has passed the two-flop release synchroniser |
| SETTLING | 1 | 0 | 0 | max(SETTLE, MIN_SETTLE) CLK_SYS cycles have passed |
| RUN | 1 | 1 | after the first synchronised CKIN fall that is more than RELEASE_GUARD cycles after release | EN falls |

| parameter | value | meaning |
|---|---|---|
| MIN_SETTLE | 24 | least settling count, 480 ns at 50 MHz |
| RELEASE_GUARD | 3 | CLK_SYS cycles after release in which a synchronised CKIN fall is ignored |

### Reset test

`tests/rtl/watrail_seq_reset.sv` builds one sequencer for each combination of the inputs
below (640 cases) and holds RST_N low in every one until 205 ns. At 185 ns each input
that was x or z takes a level from which the sequencer can run (EN at 1, CKIN at 0,
SETTLE at MIN_SETTLE), and CLK_SYS starts in every case. CKIN toggles every 115 ns from
1 us on. The outputs are sampled every 5 ns from 40 ns to 7 us, which covers the settling
count of 255 and the first READY, and an output that is ever x or z there counts once
for its case. `bash tests/rtl/seqreset.sh` compiles the RTL and prints the total as
`unknown_outputs`.

| input during reset | values |
|---|---|
| CLK_SYS | running at 50 MHz, stopped low, stopped high, floating |
| EN | 0, 1, x, z |
| CKIN | 0, 1, x, z |
| SETTLE | 0, MIN_SETTLE, 255, x, z |
| RST_N before it is asserted | low from the start, x for the first 30 ns |

A stopped clock takes its level as a declared start value, because a drive at time 0
makes an edge from x that Icarus takes as a rising edge and that would clear a register
without its asynchronous clear.

### Place and route

`flow/seqflow.sh` runs the stock ORFS flow on sky130hd from `rtl/watrail_seq.sv`
(`flow/config.mk`, `flow/watrail_seq.sdc`) into `build/seqflow/`. The flow repairs at a
slow and a fast corner. The routed design is then timed in an OpenROAD session of its own
with both corners loaded and the flow's extracted SPEF, and its leakage is read in a
second session with the fast Liberty alone.

| setting | value |
|---|---|
| CLK_SYS | 20 ns (50 MHz), uncertainty 0.25 ns for setup and 0.1 ns for hold |
| derates | 5 % early and late, on cells and nets |
| slow corner | sky130_fd_sc_hd__ss_n40C_1v60 |
| fast corner | sky130_fd_sc_hd__ff_100C_1v95 |
| hold margin of the flow's repair | 0.1 ns |
| die, core | 70 × 70 um, 50 × 50 um |
| SETTLE input delay | 6 ns max, 1 ns min, from CLK_SYS |
| output delay | 6 ns max, 0 ns min, to CLK_SYS |

RST_N, EN and CKIN are asynchronous. They are bounded to 10 ns with the clock latency
ignored and have no hold check, because the release of the clear passes the two-flop wake
synchroniser and CKIN has its own. The parasitics come from one extraction with the
platform's OpenRCX rules and are used at both corners.

| figure | value |
|---|---|
| setup slack, slow | 9.247 ns |
| setup slack, fast | 9.751 ns |
| hold slack, slow | 0.594 ns |
| hold slack, fast | 0.118 ns |
| violations after detailed routing | 0 |
| leakage at the fast corner | 1454 nW |

The worst setup path is the 10 ns bound from EN to the clear pins, and the worst hold
path is the wake synchroniser at the fast corner.
