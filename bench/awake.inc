* START-UP STATE OF A RUN THAT BEGINS AWAKE
* In track the common-mode loop runs through CMFB set A, whose charge has no DC path. The
* operating point holds set A's plates at vcmo, with its top at cmref through the DC path in
* cmfb, so the first track starts with the charge that a hold would have written.
.ic v(xdut.xcmfb.plate_ap)={vdd/2} v(xdut.xcmfb.plate_an)={vdd/2}
