magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect 0 0 1000 80
rect 0 200 400 280
rect 456 200 1000 280
rect 0 700 1000 780
<< via2 >>
rect 100 0 156 80
rect 800 0 856 80
rect 400 200 456 280
rect 900 200 956 280
<< labels >>
flabel metal3 0 0 80 80 0 FreeSans 3 0 0 0 A
flabel metal3 0 200 80 280 0 FreeSans 3 0 0 0 B
rlabel metal3 0 700 80 780 0 C
<< end >>
