trim search on a made-up high-pass whose corner moves with the code
.param code=8 ascending=1

* HIGH-PASS
* Corner 0.4 Hz x 1.25^code, or the same steps in the other order
.param step={ascending*code + (1 - ascending)*(15 - code)}
.subckt made_up
VIN in 0 dc 0 ac 1
C1 in feoutp 1u
R1 feoutp 0 {1/(6.283185307*1u*0.4*pow(1.25, step))}
R2 feoutn 0 1k
.ends made_up
XCH made_up

.control
set num_threads=1
.include ../../benches/trim_search.inc
echo "trim_code = $&best_code"
echo "corner_hz = $&best_corner"
.endc
.end
