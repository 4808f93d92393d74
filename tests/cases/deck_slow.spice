* A deck that runs far longer than a test's timeout.
.include corner.spice
.include params.spice
V1 a 0 sin(0 1 1meg)
R1 a b 1k
C1 b 0 1n
.control
tran 1p 10m
echo "URVIK_DONE"
quit
.endc
.end
