* db is on no capacitor and no device
.subckt absent_net da db ga gb s vss
X0 da ga s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X1 da gb s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
Cw0 da ga 9f
Cw1 da gb 1.5f
Cw2 da s 12f
Cw3 ga gb 14f
Cw4 ga vss 10f
Cw5 gb vss 10f
Cw6 s vss 4f
.ends absent_net
