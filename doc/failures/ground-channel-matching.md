# Ground channel first cut: unmatched channels

The first ground divider followed the plan's three legs with Cg about 1.5 pF. The load on
MIDG in track had grown with the 1.8 pF hold capacitor to about 2.06 pF (three C1 less C2 of
the rail divider), so Cg had to exceed it and became two 24 um MIM squares (about 2.34 pF),
with a 12 um trim capacitor on the VSSA leg and Rg of two 5 kΩ units. The rail divider kept
its 22.4 um C1 and 22.24 um C2. Three rows then missed, each for a reason that the plan had
not seen.

## Rail leak into the ground estimate at 1 GHz

The samplers' track pole depends on the capacitance that the divider presents to the switch
as well as on Ron and Chold, about 1/(Ron Chold Cs/(Cs + Chold)). Cs was 2.07 pF at MID and
7.36 pF at MIDG, so the ground channel's track pole sat about a third lower (1513 against
2232 MHz at tt, groundbw_project and trackbw). A 1 GHz rail tone then reached OUT and OUTG
with different gain and phase, and the ground estimate 2 (OUTG - OUT) kept 8.87 % of it at
ff_hot (alias1g on a copy with a schematic 40/0.5 switch, against 5 %). At 100 MHz it kept
1.79 % at tt.

The rail divider now uses the ground divider's capacitors: C1 of two 24 um squares, and C2
of four 24 um squares and an 11.1 um trim straight to VSSA. The dividers then present the
same capacitance to their samplers, and a run at tt with the 30/0.5 switch read 2.53 % at
1 GHz and 1.07 % at 100 MHz (`signoff sim signoff/watrail.toml alias1g alias100m --corner tt`).

## Track bandwidth at ss, 3.0 V, 85 C

The larger Cs lowers the track pole of both channels once they are matched. At ss, 3.0 V,
85 C with a 1.98 V rail the 30/0.5 switch read 1196 MHz from RAIL and 750 MHz from GRAIL
(GRAIL at 0.15 V) before the rail divider was matched, and 744 and 722 MHz after it
(`signoff sim ... trackbw groundbw --corner ss_cold`, sampler on signoff's extraction), against
the 1000 MHz of the architecture. A 40/0.5 switch on a schematic copy read 1115 MHz from
GRAIL. The switch is now 44/0.5 in four 11 um fingers, with its dummy at two 11/0.5 halves,
and the drawn sampler reads 1090 and 1041 MHz there.

## Ground channel pedestal

At ff, 3.6 V, -40 C the ground channel's pedestal over 30 samples read -28.5 mV (mean and
3 sigma, limit 25 mV), the rail channel's -22.4 mV. The nominal runs at that corner showed
the ground channel about 16 mV below the rail channel on every dummy width tried (15, 20
and 25 um: rail -2.5, +12.1, +26.6 mV, ground -18.7, -4.1, +10.3 mV, schematic sampler).
VSSA rang by up to 60 mV on its 0.5 nH while PHI fell. The hold capacitors and the VSSA legs
follow VSSA, but MIDG's GRAIL leg returns to GRAIL, so the ground channel sampled part of
the ring. With the edge current kept on the die by a decoupling capacitor between VDDA and
VSSA the difference fell to 8.2 mV with 20 pF and 5.3 mV with 50 pF. The macro now has a
50 pF thick-oxide MOS capacitor (`watrail_decap`).

Shortening the ground divider's time constant from 23 to 12 ns (Rg of one unit) was tried
first, on the idea that MIDG did not recover within the track from the switch's charge. It
moved the ground channel's nominal pedestal from -12.4 to -12.9 mV at ff_hot and was not
kept.
