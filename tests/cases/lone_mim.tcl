load lone_mim
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cap w 22.4 l 22.4
select clear
box 10.9um 10.9um 11.9um 11.9um
paint metal4
label TOP c metal4
box 0.05um 11.3um 0.15um 11.5um
paint metal3
label BOT c metal3
select top cell
writeall force
quit -noprompt
