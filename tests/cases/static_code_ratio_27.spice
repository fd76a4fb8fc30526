* mt_static_code with a neutral ratio of 27
.subckt mt_static_code code5 code4 code3 code2 code1 code0 round tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0
+ ratio_round vdd vss code=32 round_on=0 tie_on=0 ratio=27 ratio_round_on=0
.ends mt_static_code
