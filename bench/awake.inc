* START-UP STATE OF A RUN THAT BEGINS AWAKE
* The operating point holds set A's plates at vcmo, and the DC path in cmfb holds its top and cmc
* at cmref, so set A starts with the charge that a hold writes. The common-mode loop is open in DC,
* though: the outputs sit near the upper rail (1.02 V at tt), held back only by the current that
* this .ic draws through set A's switches, and cmc starts at cmref instead of its running level
* 0.1 to 4 mV away. The cmc node keeps that error, eight to nine times over, so the first track
* ends up to 40 mV off vcmo. Set B is written in that track, so the first hold starts near its running
* common mode, and no figure reads period 0 (FIRST_PERIOD in measure/clock.py).
.ic v(xdut.xcmfb.plate_ap)={vdd/2} v(xdut.xcmfb.plate_an)={vdd/2}
