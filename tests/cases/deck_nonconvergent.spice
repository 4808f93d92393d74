* A deck that cannot converge: a current source driving a node that has no DC path.
* Used by tests: the runner must report ngspice's message, not a result.
.include corner.spice
.include params.spice
I1 0 a 1m
C1 a 0 1p
.control
op
let va = v(a)
echo "URVIK va=$&va"
echo "URVIK_DONE"
quit
.endc
.end
