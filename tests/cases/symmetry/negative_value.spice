* a negative capacitor
.subckt negative_value da db ga gb s vss
X0 da ga s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X1 db gb s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
Cw0 ga vss 10f
Cw1 gb vss -10f
.ends negative_value
