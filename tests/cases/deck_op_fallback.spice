* An operating point that no DC method finds: the current into node n flips sign at 1 V, so there
* is no DC solution. ngspice's gmin and source stepping fail, then its transient fallback
* ("Transient op") ends near 1 V and ngspice reports that as the operating point without an error.
* Used by tests: the runner must report the failed stepping, not a result.
.include corner.spice
.include params.spice
B1 0 n I = (V(n) < 1) ? 1m : -1m
R1 n 0 1meg
C1 n 0 1p
.control
op
let vn = v(n)
echo "URVIK vn=$&vn"
echo "URVIK_DONE"
quit
.endc
.end
