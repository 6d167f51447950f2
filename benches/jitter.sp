* jitter: crossing time of the conversion under noise sources with the noise testbench's densities

* The driver boats/jitter.py sets these for each run, writes the noise sources into sources.sp beside the deck
* and adds the nodesets of the settled state.
.param vdd=3.3 level=2.1 offset=0 hold=1t reset=1 settle=1 response=0 release=100n stop=500n start=0 step=1n
.param charge=0
.csparam settle={settle}
.csparam response={response}
.csparam step={step}
.csparam stop={stop}
.csparam start={start}
.csparam most={step/4}

* supplies rise from 0 V only in the settling run, which finds the nodesets for the others' operating points
Vdd vdd 0 pwl(0 {vdd*(1-settle)} 1u {vdd*(1-settle)} 2u {vdd})
Ibias vdd ibias 5u
Vlevel level 0 pwl(0 {(level+offset)*(1-settle)} 1u {level+offset}) ac 1
Vrst rising 0 pwl(0 {reset*vdd*(1-settle)} 1u {reset*vdd*(1-settle)} 2u {reset*vdd})
Vrelease rst rising pulse(0 {-reset*vdd} {release} 2n 2n 1 2)
Vramp hold 0 pwl(0 {level*(1-settle)} 1u {level})
Rhold hold ramp {hold} noisy=0
xdut vdd 0 ibias vin rst ramp out vtc
Cout out 0 50f

* noise sources
* sources.sp holds Vcomparator from level to noisy, Irise with its inductor Lrise at rise, and Iramp into RAMP.
* The comparator's part that rises as f^2 is the voltage across the inductor, whose white current's slope has a
* density rising as f^2.
.include sources.sp
Erise vin noisy rise 0 1

* kT/C as a charge into RAMP once the reset switch is off
Ireset 0 ramp pulse(0 {charge/1n} {release+10n} 0.1n 0.1n 0.9n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if settle
  * power-up from 0 V, whose last half microsecond the driver reads
  tran 5n 4u 3.5u uic
  set filetype=ascii
  write settled.raw
else
  if response
    * first stage's response to VIN at the noise testbench's frequencies
    op
    ac dec 20 1k 2g
    let magnitude = mag(v(xdut.xcomp.o1) - v(xdut.xcomp.o2))
    unset wr_singlescale
    wrdata response.txt magnitude
  else
    * from the operating point, with a step of a quarter of the noise step at most
    tran $&step $&stop $&start $&most
    let stage = v(xdut.xcomp.o1) - v(xdut.xcomp.o2)
    wrdata wave.txt stage v(out) v(ramp)
  end
end
.endc
.end
