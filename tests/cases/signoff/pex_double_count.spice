* hand-written: what ext2spice writes after extresist for the .ext text beside it (pex_double_count_ext.txt; named .txt: .ext files are git-ignored extraction output). A and B have R networks;
* their capacitance to ground holds substrate + coupling (A: 3 + 4 fF, B: 5 + 4 fF); C has none.
R0 A A.n0 10
R1 B B.n0 10
C0 A B 4f
C1 A VSS 2f $ **FLOATING
C2 A.n0 VSS 5f $ **FLOATING
C3 B.n0 VSS 9f $ **FLOATING
C4 C VSS 2f
