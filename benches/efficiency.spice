* ==============================================================================
* efficiency.spice : whole circuit for the threshold power search
* ==============================================================================
* python3 -m daelix.search runs this deck. Each trial adds the kit, the cells,
* the top level, the controller and the antenna ahead of it, and the raw-rail
* hold, start state and control lines after it.

* ------------------------------------------------------------------------------
* Antenna, die and tester
* ------------------------------------------------------------------------------

xant    rf_ant  0  antenna
vpad    rf_ant  rf  0
xdut    rf  0  vraw  vreg  vref_die  vref_ok  por_n  test_clk  test_data  probe  sel0  sel1  load_en  frontend
xlogic  vreg  0  por_n  test_clk  test_data  sel0  sel1  load_en  logic

* die storage
cstore  vraw  0  20p

vref    vref_src  0  {vref}
rref    vref_src  vref_die  10k
* The reset is held by vref_ok for the first 0.2 us, as in the rf deck, so
* each trial starts in reset with no initial condition on por_n.
vok     ok_src  0  pwl(0 0 200n 0 210n 1.2)
rok     ok_src  vref_ok  10k

rclk    test_clk   0  50
rdata   test_data  0  50
rprobe  probe  0  1meg
cprobe  probe  0  10p

* tag load
cvreg   vreg  0  10p
iload   vreg  0  {iload}
