.subckt xco_core outp outn vrep vg code0 code1 code2 code3 code4 code5 vss
xpair outp outn vrep vg vss xco_pair
xbankp outp code0 code1 code2 code3 code4 code5 vss trim_bank
xbankn outn code0 code1 code2 code3 code4 code5 vss trim_bank
.ends xco_core
