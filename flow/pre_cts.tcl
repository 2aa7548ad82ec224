# The latch enable takes CLK straight from the port, so the latches close one gate after
# CLK rises, as the 2 ns input hold needs. It is left off the net while the tree is built,
# because the tree builder would treat its input as a sink and put two buffers ahead of it.
set ::inibit_enable_clock [[[ord::get_db_block] findInst enable] findITerm CLK]
set ::inibit_clock_net [$::inibit_enable_clock getNet]
$::inibit_enable_clock disconnect
