ota1_loop
* ============================================================================
* ota1_loop.sp    first integrator loop gains, differential and CMFB
* ============================================================================

* supply and bias
Vdd    vdd  0    {vdd}
Ibias  ib   0    {ibias}

* output common-mode target, 600 kOhm divider with the CMFB test signal
Rvcmt  vdd  vcm  1.2meg
Rvcmb  vcm  vcmx 1.2meg
Vcmx   vcmx 0    dc 0 ac 0

* bridge common mode, 0.36 VDD at -40 C to 0.27 VDD at 125 C
Bbcm   bcm  0    v = v(vdd)*(0.32 - 5.5e-4*(temper - 27))

* output difference servo, gone above 1e-9 Hz
Eservo sv   0    xm xp 100
Rservo sv   svf  1e9
Cservo svf  0    1

* bridge Thevenin sources
Ethp   thp  bcm  svf 0  0.5
Ethm   thm  bcm  svf 0 -0.5
Rbp    thp  inp  37k
Rbm    thm  inm  37k

* differential injection between the outputs and their loads
Vzp    xp   outp dc 0 ac 0
Vzm    xm   outm dc 0 ac 0 180
Izp    0    xp   dc 0 ac 0
Izm    0    xm   dc 0 ac 0 180

* integrating capacitors, 54 pF per side, and output loads
Xc1p   xm   inp  cap_cmim w=189.7u l=189.7u m=1
Xc1m   xp   inm  cap_cmim w=189.7u l=189.7u m=1
Clp    xp   0    0.6p
Clm    xm   0    0.6p

Xdut   vdd 0 ib inp inm outp outm vcm ota1

.control
* voltage injection
alter vzp acmag = 1
alter vzm acmag = 1
ac dec 20 1 1g

* current injection
alter vzp acmag = 0
alter vzm acmag = 0
alter izp acmag = 1
alter izm acmag = 1
ac dec 20 1 1g

* CMFB reference injection
alter izp acmag = 0
alter izm acmag = 0
alter vcmx acmag = 1
ac dec 20 1 1g

* differential loop gain by double injection
let vx = (ac1.v(xp) - ac1.v(xm))/2
let vy = (ac1.v(outp) - ac1.v(outm))/2
let iy = (ac2.i(vzp) - ac2.i(vzm))/2
let tv = -vy/vx
let ti = iy/(1 - iy)
let tdm = (tv*ti - 1)/(tv + ti + 2)

* CMFB loop gain
* The test signal enters at the reference input of the CMFB pair, which is a
* series injection at the pair's input, so T = -v(return)/v(forward).
let tcm = ac3.v(xdut.cms)/(ac3.v(vcm) - ac3.v(xdut.cms))

wrdata dm_loop.txt tdm
wrdata cm_loop.txt tcm
.endc
.end
