# Gaps of the test latch latch_keeper_split.cdl. No bench measures this latch, and the check
# reads a bound as a name only.

[[gap]]
cell = "LATCH"
net = "S"
edge = "CLK rise"
reason = "the keeper's P stack lets S go at the edge and the clocked inverter takes it when CLKB falls"
bound = "latch.gap_ps"

[[gap]]
cell = "LATCH"
net = "S"
edge = "CLK fall"
reason = "the clocked inverter's N stack lets S go at the edge and the keeper takes it when CLKB rises"
bound = "latch.gap_ps"
