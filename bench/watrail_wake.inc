* supplies through their package and grid impedance
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda_pkg 1
lvdda vdda_pkg vdda 0.5n
vvssa vssa_src 0 0
rvssa vssa_src vssa_pkg 0.5
lvssa vssa_pkg vssa 0.5n
vvddd vddd_src 0 {vlogic}
rvddd vddd_src vddd_pkg 1
lvddd vddd_pkg vddd 0.5n
rrail rail_src rail 1
rgrail grail_src grail 1

* bench clocks and controls, 50 ohm and 100 ps edges
vckin ckin_src 0 pulse(0 {vlogic} {ck_delay} 100p 100p 50n {ck_period})
rckin ckin_src ckin 50
vclk clk_src 0 pulse(0 {vlogic} 5n 100p 100p 9.9n 20n {clk_cycles})
rclk clk_src clk_sys 50
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable + 100p} {vlogic} {t_disable} {vlogic} {t_disable + 100p} 0)
ren en_src en 50
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vlogic})
rrst rst_src rst_n 50

* settling count
vsettle7 settle7 0 {vlogic * (floor(settle / 128) - 2 * floor(settle / 256))}
vsettle6 settle6 0 {vlogic * (floor(settle / 64) - 2 * floor(settle / 128))}
vsettle5 settle5 0 {vlogic * (floor(settle / 32) - 2 * floor(settle / 64))}
vsettle4 settle4 0 {vlogic * (floor(settle / 16) - 2 * floor(settle / 32))}
vsettle3 settle3 0 {vlogic * (floor(settle / 8) - 2 * floor(settle / 16))}
vsettle2 settle2 0 {vlogic * (floor(settle / 4) - 2 * floor(settle / 8))}
vsettle1 settle1 0 {vlogic * (floor(settle / 2) - 2 * floor(settle / 4))}
vsettle0 settle0 0 {vlogic * (settle - 2 * floor(settle / 2))}

* sequencer in Icarus
aseq_in [clk_sys rst_n en settle7 settle6 settle5 settle4 settle3 settle2 settle1 settle0 ckin]
+ [d_clk d_rst d_en d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_ckin] seq_in
.model seq_in adc_bridge(in_low = {vlogic / 2} in_high = {vlogic / 2} rise_delay = 50p fall_delay = 50p)
aseq [d_clk d_rst d_en d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_ckin] [d_enin d_ckrel d_ready] seq
.model seq d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/watrail_seq.vvp"] delay = 200p
aseq_out [d_enin d_ckrel d_ready] [enin_cell ckrel_cell ready] seq_out
.model seq_out dac_bridge(out_low = 0 out_high = {vlogic} out_undef = {vlogic / 2} t_rise = 150p t_fall = 150p)

* output resistance of the sequencer's cells
renin enin_cell enin 300
rckrel ckrel_cell ckrel 300

* macro and pad
xmacro vdda vssa vddd rail grail ckin ckrel enin out outg watrail
cpad out 0 1p
cpadg outg 0 1p
