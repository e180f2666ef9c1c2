.subckt amplifier inp inn outp outn cmc rst_t rst_c pd_t pd_c trim0 trim1 trim2 isnk_fc isrc_fc isnk_ab isrc_ab vdd vss
xfirst inp inn high_p low_p high_n low_n cmc vfn rst_t rst_c pd_t pd_c isnk_fc isrc_fc vdd vss folded_cascode
xoutput high_p low_p high_n low_n outp outn vfn isrc_ab isnk_ab pd_t pd_c vdd vss class_ab_output
xmiller outp outn low_p low_n trim0 trim1 trim2 vdd vss miller_trim

.ends amplifier
