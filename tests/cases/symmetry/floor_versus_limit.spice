* da-vss 20 % apart but 0.02 fF, under the floor; ga-s 2.5 % apart and over the limit
.subckt floor_versus_limit da db ga gb s vss
X0 da ga s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X1 db gb s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
Cw0 da vss 0.1f
Cw1 db vss 0.08f
Cw2 ga s 10f
Cw3 gb s 9.75f
Cw4 da ga 9f
Cw5 db gb 9f
.ends floor_versus_limit
