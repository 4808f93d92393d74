* A good deck: a resistive divider of the corner's supply with parameter ratio; reports v(mid).
.include corner.spice
.include params.spice
.include dut.spice
VS top 0 {vdd}
R1 top mid {r_top}
R2 mid 0 1k
.control
op
let vmid = v(mid)
echo "URVIK vmid=$&vmid"
echo "URVIK_DONE"
quit
.endc
.end
