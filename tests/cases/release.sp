settling of a made-up trim replica and VRES around a reset release
.param top=0.9 final=0.33 fall_end=550u kick=0.1 kick_at=1m bump=20m bump_at=1.2m stop=1.33m
.csparam stop={stop}

* REPLICA GATE
* Up to top at 80 us, then a straight fall to final at fall_end. With the defaults it leaves the 5 mV band
* at 550 us less 5 mV over the slope, 445.9 us after the end of a 100 us ramp. At kick_at, the release
* at 1 ms, the gate is kicked to kick and recovers within 50 us
VG g 0 pwl(0 0 80u {top} {fall_end} {final} {kick_at} {final} {kick_at + 1u} {kick} {kick_at + 50u} {final})
RG g 0 1k

* VRES
* Held at 1.5 V in reset, down to 0.4 V 30 us after the release, and a bump of bump at bump_at lasting 20 us
VR r 0 pwl(0 0 100u 1.5 1m 1.5 1.03m 0.4 {bump_at} 0.4 {bump_at + 10u} {0.4 + bump} {bump_at + 20u} 0.4)
RR r 0 1k

.control
set num_threads=1
tran 1u $&stop 0 1u
let replica = v(g)
let vres = v(r)
let ramp_end = 100u
let release = 1m
.include ../../benches/release.inc
.endc
.end
