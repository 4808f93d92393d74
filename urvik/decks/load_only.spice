* Loads the corner's model library and solves a trivial op: the fixed cost of one ngspice start,
* used to report which share of a bench run goes into analyses.
.include corner.spice
.include params.spice
R1 a 0 1k
V1 a 0 1
.control
op
echo URVIK_DONE
echo URVIK loaded=1
quit
.endc
.end
