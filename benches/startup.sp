OTA common-mode start-up

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm_source 0 0.9
rcm vcm_source vcm 10
ib1high ibias1high 0 10u
ib1low ibias1low 0 10u
ib2high ibias2high 0 10u
ib2low ibias2low 0 10u

* resonator phases, 16 MHz, 100 ps edges through 50 ohm
ve e_source 0 pulse(0 {vdd} 31.75n 0.1n 0.1n 29.6n 62.5n)
vo o_source 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 29.6n 62.5n)
veb eb_source 0 pulse({vdd} 0 31.75n 0.1n 0.1n 29.6n 62.5n)
vob ob_source 0 pulse({vdd} 0 0.5n 0.1n 0.1n 29.6n 62.5n)
re e_source e 50
ro o_source o 50
reb eb_source eb 50
rob ob_source ob 50

* reset until 1.0 us
vrst rst_source 0 pwl(0 {vdd} 1.0u {vdd} 1.0001u 0)
vrstb rstb_source 0 pwl(0 0 1.0u 0 1.0001u {vdd})
rrst rst_source rst 50
rrstb rstb_source rstb 50

* transmission gate
.subckt bench_gate a b en enb vdd vss wn=4 wp=10
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf={wp/5} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* one path of a resonator
* Capacitances in fF: ci feedback, cfix input side held at vcm, cdac switched between vcm and the dac node.
* The reset gates short each feedback capacitor while rst is high.
.subckt bench_path inp inn outp outn vcm dacp dacn on onb off offb rst rstb vdd vss ci=1000 cfix=218 cdac=200
xsump inp sump on onb vdd vss bench_gate
xsumn inn sumn on onb vdd vss bench_gate
xfbp outn fbp on onb vdd vss bench_gate wn=8 wp=20
xfbn outp fbn on onb vdd vss bench_gate wn=8 wp=20
xresetp sump vcm off offb vdd vss bench_gate
xresetn sumn vcm off offb vdd vss bench_gate
xcip sump fbp sky130_fd_pr__cap_mim_m3_1 w={sqrt(ci/2)} l={sqrt(ci/2)}
xcin sumn fbn sky130_fd_pr__cap_mim_m3_1 w={sqrt(ci/2)} l={sqrt(ci/2)}
xcfixp sump vcm sky130_fd_pr__cap_mim_m3_1 w={sqrt(cfix/2)} l={sqrt(cfix/2)}
xcfixn sumn vcm sky130_fd_pr__cap_mim_m3_1 w={sqrt(cfix/2)} l={sqrt(cfix/2)}
xcdacp sump platep sky130_fd_pr__cap_mim_m3_1 w={sqrt(cdac/2)} l={sqrt(cdac/2)}
xcdacn sumn platen sky130_fd_pr__cap_mim_m3_1 w={sqrt(cdac/2)} l={sqrt(cdac/2)}
xdacp platep dacp on onb vdd vss bench_gate
xdacn platen dacn on onb vdd vss bench_gate
xplatep platep vcm off offb vdd vss bench_gate
xplaten platen vcm off offb vdd vss bench_gate
xshortp sump fbp rst rstb vdd vss bench_gate
xshortn sumn fbn rst rstb vdd vss bench_gate
cw_sump sump 0 20f
cw_sumn sumn 0 20f
.ends

* sampling load of the next stage
.subckt bench_load outp outn vcm on onb vdd vss c=200
xgatep outp platep on onb vdd vss bench_gate
xgaten outn platen on onb vdd vss bench_gate
xcp platep vcm sky130_fd_pr__cap_mim_m3_1 w={sqrt(c/2)} l={sqrt(c/2)}
xcn platen vcm sky130_fd_pr__cap_mim_m3_1 w={sqrt(c/2)} l={sqrt(c/2)}
.ends

* first OTA, started from vdd and from vss
xota1high inp1high inn1high outp1high outn1high vcm ibias1high e o vdd vss ota1
xeven1high inp1high inn1high outp1high outn1high vcm vcm vcm e eb o ob rst rstb vdd vss bench_path ci=1000 cfix=218 cdac=200
xodd1high inp1high inn1high outp1high outn1high vcm vcm vcm o ob e eb rst rstb vdd vss bench_path ci=1000 cfix=218 cdac=200
xload1ehigh outp1high outn1high vcm e eb vdd vss bench_load c=200
xload1ohigh outp1high outn1high vcm o ob vdd vss bench_load c=200
cw_outp1high outp1high 0 20f
cw_outn1high outn1high 0 20f
xota1low inp1low inn1low outp1low outn1low vcm ibias1low e o vdd vss ota1
xeven1low inp1low inn1low outp1low outn1low vcm vcm vcm e eb o ob rst rstb vdd vss bench_path ci=1000 cfix=218 cdac=200
xodd1low inp1low inn1low outp1low outn1low vcm vcm vcm o ob e eb rst rstb vdd vss bench_path ci=1000 cfix=218 cdac=200
xload1elow outp1low outn1low vcm e eb vdd vss bench_load c=200
xload1olow outp1low outn1low vcm o ob vdd vss bench_load c=200
cw_outp1low outp1low 0 20f
cw_outn1low outn1low 0 20f

* second OTA, started from vdd and from vss
xota2high inp2high inn2high outp2high outn2high vcm ibias2high e o vdd vss ota2
xeven2high inp2high inn2high outp2high outn2high vcm vcm vcm e eb o ob rst rstb vdd vss bench_path ci=200 cfix=200 cdac=80
xodd2high inp2high inn2high outp2high outn2high vcm vcm vcm o ob e eb rst rstb vdd vss bench_path ci=200 cfix=200 cdac=80
xgcapp2high outp2high vcm sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xgcapn2high outn2high vcm sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcompp2high outp2high vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xcompn2high outn2high vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
cw_outp2high outp2high 0 20f
cw_outn2high outn2high 0 20f
xota2low inp2low inn2low outp2low outn2low vcm ibias2low e o vdd vss ota2
xeven2low inp2low inn2low outp2low outn2low vcm vcm vcm e eb o ob rst rstb vdd vss bench_path ci=200 cfix=200 cdac=80
xodd2low inp2low inn2low outp2low outn2low vcm vcm vcm o ob e eb rst rstb vdd vss bench_path ci=200 cfix=200 cdac=80
xgcapp2low outp2low vcm sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xgcapn2low outn2low vcm sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcompp2low outp2low vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xcompn2low outn2low vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
cw_outp2low outp2low 0 20f
cw_outn2low outn2low 0 20f

* power-up state
* Supplies and clocks start at their t = 0 values; outputs and the CMFB control node start at a rail.
.ic v(vdd)={vdd} v(vcm)=0.9 v(vcm_source)=0.9 v(e)=0 v(o)=0 v(eb)={vdd} v(ob)={vdd} v(rst)={vdd} v(rstb)=0
.ic v(e_source)=0 v(o_source)=0 v(eb_source)={vdd} v(ob_source)={vdd} v(rst_source)={vdd} v(rstb_source)=0
.ic v(outp1high)={vdd} v(outn1high)={vdd} v(xota1high.cmfb)={vdd} v(outp2high)={vdd} v(outn2high)={vdd} v(xota2high.cmfb)={vdd}
.ic v(outp1low)=0 v(outn1low)=0 v(xota1low.cmfb)=0 v(outp2low)=0 v(outn2low)=0 v(xota2low.cmfb)=0

.control
save v(outp1high) v(outn1high) v(outp1low) v(outn1low) v(outp2high) v(outn2high) v(outp2low) v(outn2low)

* power up, reset, run to 2 us
tran 0.1n 2.0u 0 0.1n uic

* output common mode of each copy
echo "window_start_us = 1.5"
echo "window_end_us = 2.0"
let cm1high = (v(outp1high) + v(outn1high))/2
let cm1low = (v(outp1low) + v(outn1low))/2
let cm2high = (v(outp2high) + v(outn2high))/2
let cm2low = (v(outp2low) + v(outn2low))/2
set wr_singlescale
set wr_vecnames
wrdata startup.txt cm1high cm1low cm2high cm2low
.endc

.end
