* A deck whose measurement has no answer: the value must not be reported as a result.
.include corner.spice
.include params.spice
V1 a 0 1
R1 a b 1k
C1 b 0 1p
.control
tran 10p 5n
meas tran tcross when v(b)=5
echo "URVIK tcross=$&tcross"
echo "URVIK_DONE"
quit
.endc
.end
