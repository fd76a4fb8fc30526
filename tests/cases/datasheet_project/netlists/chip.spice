* chip: the core and its bias
.subckt core in out ib vdd vss
xinner in out vss inner_leaf
.ends core
.subckt chip in out vdd vss
xcore in out ib vdd vss core
xbias ib vdd vss bias
.ends chip
