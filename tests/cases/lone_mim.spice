.subckt lone_mim TOP BOT VSSA
xc TOP BOT sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends
