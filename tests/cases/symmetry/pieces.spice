* wire resistance extracted: ga, gb and vss in pieces NET__*, ga-vss 4 + 3 fF, gb-vss 7 fF, one piece-to-piece capacitor of ga
.subckt pieces da db ga gb s vss
X0 da ga__t1 s vss__t1 sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X1 db gb__t1 s vss__t2 sky130_fd_pr__nfet_01v8_lvt w=5 l=1
Rw0 ga ga__t1 120.5
Rw1 gb gb__t1 120.5
Rw2 vss vss__t1 3.1
Rw3 vss vss__t2 3.1
Cw0 ga vss 4f
Cw1 ga__t1 vss__t1 3f
Cw2 gb__t1 vss__t2 7f
Cw3 ga ga__t1 2f
Cw4 da s 12f
Cw5 db s 12f
.ends pieces
