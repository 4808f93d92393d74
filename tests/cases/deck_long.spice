* A deck that runs long but finite, by a count of steps rather than a time: 60 transients of
* 200 000 fixed 1 ns steps each (12 million steps, about 30-60 s on one core), each plot freed
* before the next. For interrupt tests: left alone it finishes and reports its result line.
.include corner.spice
.include params.spice
V1 a 0 sin(0 1 1meg)
R1 a b 1k
C1 b 0 1n
.control
let n = 0
while n < 60
  tran 1n 200u 0 1n
  destroy all
  let n = n + 1
end
echo "URVIK transients=$&n"
echo "URVIK_DONE"
quit
.endc
.end
