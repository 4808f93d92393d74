* hand-written: one 10 x 10 um MIM between TOP and BOT (contact 9.6 x 9.6 um), as Magic's PEX writes it
X0 TOP.t1 BOT.t2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 BOT TOP 8.0f
C1 TOP.n1 BOT.n3 0.2f
C2 TOP VSS 1.0f
C3 BOT OTHER 0.5f
