* ga-vss split over three capacitors (4.2 + 3.3 + 2.5 fF), gb-vss over two (6 + 3.95 fF)
.subckt summed da db ga gb s vss
X0 da ga s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X1 db gb s vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
Cw0 ga vss 4.2f
Cw1 da s 12f
Cw2 vss ga 3.3f
Cw3 gb vss 6f
Cw4 db s 12f
Cw5 ga vss 2.5f
Cw6 vss gb 3.95f
.ends summed
