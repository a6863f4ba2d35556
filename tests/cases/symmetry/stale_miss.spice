* a symmetric pair that is still listed as a known miss
.subckt stale_miss da db ga gb s vss
X0 da ga s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X1 db gb s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
Cw0 da db 2f
Cw1 da ga 9f
Cw2 db gb 9f
Cw3 da gb 1.5f
Cw4 db ga 1.5f
Cw5 da s 12f
Cw6 db s 12f
Cw7 ga gb 14f
Cw8 ga vss 10f
Cw9 gb vss 10f
Cw10 s vss 4f
.ends stale_miss
