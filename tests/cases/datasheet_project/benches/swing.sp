demo swing bench
.include $ROOT/netlists/leaf.spice
.include $ROOT/netlists/chip.spice
xchip in out vdd 0 chip
xleaf out load 0 leaf
.end
