* ga-vss and da-s both exactly 1 % apart, ga-vss listed first
.subckt tied da db ga gb s vss
X0 da ga s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X1 db gb s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
Cw0 gb vss 9.9f
Cw1 ga vss 10f
Cw2 db s 11.88f
Cw3 da s 12f
.ends tied
