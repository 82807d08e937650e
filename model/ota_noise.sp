integrator 1's OTA in its integrating phase, input-referred noise
* Lines in @NAME@ are written by model/ota_noise.py: the kit header and cell netlist of the corner, and the sweep

@HEADER@
@NETLIST@

* No KLU here, because it breaks .noise
.option gmin=1e-15
.param vcm=0.72
.param cs=250f
.param ci=1p

* SUPPLY
VDD vdd 0 {vdd}

* QUIET NODE
* The bottom plates of Cs, which sit on a reference in P2
VQ quiet0 0 {vcm}
RQ quiet0 quiet 50

* BIAS
XBIAS vdd 0 ib_fe ib_cmfb ib_trim ib_int1 ib_int2 bias
RFE vdd ib_fe 100k
RCM vdd ib_cmfb 100k
RTR vdd ib_trim 100k
RI2 vdd ib_int2 100k

* CMFB INPUT
* Held at the level that puts the outputs at VCM, found by the search below
VCMFB cmfb0 0 0.6
RCMFB cmfb0 cmfb 1meg

* DEVICE UNDER TEST
XOTA vdd 0 sump sumn outp outn cmfb ib_int1 integrator_ota

* INTEGRATING PHASE
XCIP sumn outp sky130_fd_pr__cap_mim_m3_1 w={sqrt(ci/2.05e-15)} l={sqrt(ci/2.05e-15)}
XCIN sump outn sky130_fd_pr__cap_mim_m3_1 w={sqrt(ci/2.05e-15)} l={sqrt(ci/2.05e-15)}
XCSP sump quiet sky130_fd_pr__cap_mim_m3_1 w={sqrt(cs/2.05e-15)} l={sqrt(cs/2.05e-15)}     $ top plate faces the summing node
XCSN sumn quiet sky130_fd_pr__cap_mim_m3_1 w={sqrt(cs/2.05e-15)} l={sqrt(cs/2.05e-15)}
CWSP sump 0 10f    $ estimate, as in the integrator
CWSN sumn 0 10f
CWOP outp 0 20f
CWON outn 0 20f

* DC PATH
* Ci leaves the summing nodes with no DC path. These resistors carry no noise, because a real
* 1 Tohm reads 27 uV/rtHz at 0.5 Hz at the input here, eight times the OTA (tt)
RDCP outp sumn 1e12 noisy=0
RDCN outn sump 1e12 noisy=0

* NOISE PROBE
* A differential current across the input pair's channels, where the pair's own drain noise enters.
* A voltage probe in series with the gates would also charge the pair's gate capacitance (about
* 0.86 pF a side at tt), which the OTA's own noise does not, and reads 1.7 times high in this network
IPP xota.foldn xota.tail dc 0 ac 0.5
IPN xota.foldp xota.tail dc 0 ac 0.5 180

.control
set num_threads=1

* CMFB LEVEL
* Bisection on the operating point. A higher level makes the output sinks stronger and lowers the outputs
set low = 0.2
set high = 1.4
repeat 48
  let middle = ($low + $high)/2
  set middle = $&middle
  alter vcmfb dc = $middle
  op
  let common = (v(outp) + v(outn))/2
  if common > 0.72
    set low = $middle
  else
    set high = $middle
  end
  destroy all
end

* OPERATING POINT
op
let common = (v(outp) + v(outn))/2
let differential = v(outp) - v(outn)
let bias = @m.xota.xmp0a.msky130_fd_pr__pfet_01v8_lvt[id]
let gm = @m.xota.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
set gm = $&gm
echo "cmfb = $middle"
print common differential bias gm

* NOISE
* The probe's current over the pair's gm is the gate-referred noise
noise v(outp, outn) IPP dec @POINTS@ @START@ @STOP@ 1
setplot noise1
let density = inoise_spectrum/$gm
wrdata @TABLE@ density
setplot noise2
print all
.endc
.end
