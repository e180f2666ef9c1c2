lagless_sample_hold startup: bias start-up into the amplifier and CMFB, against a copy that never sleeps
.include circuit/amplifier.spice

* CONSUMERS OF THE BIAS LINES
* The amplifier and the CMFB as in track, the state that the running clock gives right after a
* release. rst and p1 follow the pd lines, so they are low in sleep like the phase driver outputs.
* The resistor between the outputs stands for the output reset switch, and set A of the CMFB
* closes the common-mode loop as in track.
.subckt consumers vdd pd pdb isnk_fc isrc_fc isnk_ab isrc_ab cmref vcmi vcmo
xamp vcmi vcmi outp outn cmc pdb pd pd pdb 0 0 vdd isnk_fc isrc_fc isnk_ab isrc_ab vdd 0 amplifier
xcmfb outp outn vcmo cmref cmc pdb pd 0 vdd pd pdb vdd 0 cmfb
rreset outp outn 2k
cw_cmc cmc 0 5f
cw_cmref cmref 0 20f
cw_isnk_fc isnk_fc 0 20f
cw_isrc_fc isrc_fc 0 20f
cw_isnk_ab isnk_ab 0 20f
cw_isrc_ab isrc_ab 0 20f
.ends consumers

* BIAS WITH ITS CONSUMERS
* Meters on the bias supply pin and on every line, each positive in its normal direction
.subckt bias_copy vdd pd pdb vcmi vcmo
vbias vdd vddbias 0
xbias vddbias 0 pd pdb sinkfc sourcefc sinkab sourceab cmref bias
vsinkfc loadsinkfc sinkfc 0
vsourcefc sourcefc loadsourcefc 0
vsinkab loadsinkab sinkab 0
vsourceab sourceab loadsourceab 0
xload vdd pd pdb loadsinkfc loadsourcefc loadsinkab loadsourceab cmref vcmi vcmo consumers
.ends bias_copy

* COPY A, POWERED UP WITH EVERY NODE AT 0 V
vsupplya supplya 0 pwl(0 0 0.5n {vdd})
rsupplya supplya vdda 1
csupplya vdda 0 10p
vpda pdsourcea 0 0
rpda pdsourcea pda 200
vpdba pdbsourcea 0 pwl(0 0 0.5n {vdd})
rpdba pdbsourcea pdba 200
vcmia cmisourcea 0 pwl(0 0 0.5n 0.3)
rcmia cmisourcea vcmia 1k
vcmoa cmosourcea 0 pwl(0 0 0.5n {vdd/2})
rcmoa cmosourcea vcmoa 1k
xa vdda pda pdba vcmia vcmoa bias_copy

* COPY B, PARKED, RELEASED AT 100 NS
vsupplyb supplyb 0 {vdd}
rsupplyb supplyb vddb 1
csupplyb vddb 0 10p
vpdb pdsourceb 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
rpdb pdsourceb pdb 200
vpdbb pdbsourceb 0 pwl(0 0 100n 0 100.5n {vdd})
rpdbb pdbsourceb pdbb 200
vcmib cmisourceb 0 0.3
rcmib cmisourceb vcmib 1k
vcmob cmosourceb 0 {vdd/2}
rcmob cmosourceb vcmob 1k
xb vddb pdb pdbb vcmib vcmob bias_copy

* COPY C, RUNNING, 20 NS PD PULSE AT 100 NS
vsupplyc supplyc 0 {vdd}
rsupplyc supplyc vddc 1
csupplyc vddc 0 10p
vpdc pdsourcec 0 pwl(0 0 100n 0 100.5n {vdd} 120n {vdd} 120.5n 0)
rpdc pdsourcec pdc 200
vpdbc pdbsourcec 0 pwl(0 {vdd} 100n {vdd} 100.5n 0 120n 0 120.5n {vdd})
rpdbc pdbsourcec pdbc 200
vcmic cmisourcec 0 0.3
rcmic cmisourcec vcmic 1k
vcmoc cmosourcec 0 {vdd/2}
rcmoc cmosourcec vcmoc 1k
xc vddc pdc pdbc vcmic vcmoc bias_copy

* REFERENCE COPY, RUNNING, NEVER ASLEEP
* It starts from the operating point, and each released copy is judged against it at the same instant.
vsupplyr supplyr 0 {vdd}
rsupplyr supplyr vddr 1
csupplyr vddr 0 10p
vpdr pdsourcer 0 0
rpdr pdsourcer pdr 200
vpdbr pdbsourcer 0 {vdd}
rpdbr pdbsourcer pdbr 200
vcmir cmisourcer 0 0.3
rcmir cmisourcer vcmir 1k
vcmor cmosourcer 0 {vdd/2}
rcmor cmosourcer vcmor 1k
xr vddr pdr pdbr vcmir vcmor bias_copy

.control
tran 1n 1.8u 0 2n
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata startup.txt v(pdba) v(pdbb) v(pdbc)
+ i(v.xa.vsinkfc) i(v.xa.vsourcefc) i(v.xa.vsinkab) i(v.xa.vsourceab)
+ i(v.xb.vsinkfc) i(v.xb.vsourcefc) i(v.xb.vsinkab) i(v.xb.vsourceab) i(v.xb.vbias)
+ i(v.xc.vsinkfc) i(v.xc.vsourcefc) i(v.xc.vsinkab) i(v.xc.vsourceab)
+ i(v.xr.vsinkfc) i(v.xr.vsourcefc) i(v.xr.vsinkab) i(v.xr.vsourceab) i(v.xr.vbias)
.endc
.end
