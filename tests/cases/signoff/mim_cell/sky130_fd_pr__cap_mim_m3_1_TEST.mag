magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect -1100 -1100 1100 1100
<< mimcap >>
rect -1000 -1000 1000 1000
<< mimcapcontact >>
rect -960 -960 960 960
<< metal4 >>
rect -961 -961 961 961
<< properties >>
string gencell sky130_fd_pr__cap_mim_m3_1
string parameters w 10 l 10 val 200 carea 2.00 cperi 0.19 class capacitor nx 1 ny 1
<< end >>
