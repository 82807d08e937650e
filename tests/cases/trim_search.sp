trim search on a made-up high-pass whose corner moves with the code
.param code=8 ascending=1 base=0.4 broken=-1

* HIGH-PASS
* Corner base x 1.25^code, or the same steps in the other order, and 40 dB of gain
* At the code named by broken the response is a flat 34 dB, as a failed solve gives
.param step={ascending*code + (1 - ascending)*(15 - code)}
.param failed={code == broken ? 1 : 0}
.subckt made_up
VIN in 0 dc 0 ac 1
C1 in hp 1u
R1 hp 0 {failed ? 1e15 : 1/(6.283185307*1u*base*pow(1.25, step))}
E1 feoutp 0 hp 0 {failed ? 50 : 100}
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
