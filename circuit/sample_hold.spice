.subckt sample_hold vinp vinn outp outn vcmi vcmo p1 p1e p2 pd trim0 trim1 trim2 vdd vss
xdrivers p1 p1e p2 pd p1_t p1_c p1e_t p1e_c p2_t p2_c rst_t rst_c pd_t pd_c vdd vss phase_drivers
xbias vdd vss pd_t pd_c isnk_fc isrc_fc isnk_ab isrc_ab cmref bias
xnetwork vinp vinn inp inn outp outn vcmi p1_t p1_c p1e_t p1e_c p2_t p2_c rst_t rst_c vdd vss flip_around
xcmfb outp outn vcmo cmref cmc p1_t p1_c p2_t p2_c pd_t pd_c vdd vss cmfb
xamp inp inn outp outn cmc rst_t rst_c pd_t pd_c trim0 trim1 trim2 isnk_fc isrc_fc isnk_ab isrc_ab vdd vss amplifier

* WIRE LOADS (estimates)
cw_inp inp vss 10f
cw_inn inn vss 10f
cw_cmc cmc vss 5f
cw_cmref cmref vss 20f
cw_isnk_fc isnk_fc vss 20f
cw_isrc_fc isrc_fc vss 20f
cw_isnk_ab isnk_ab vss 20f
cw_isrc_ab isrc_ab vss 20f
.ends sample_hold
