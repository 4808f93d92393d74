* A deck that quits before reporting URVIK_DONE (as a crash or an early quit would).
.include corner.spice
.include params.spice
R1 a 0 1k
V1 a 0 1
.control
op
let va = v(a)
echo "URVIK va=$&va"
quit
.endc
.end
