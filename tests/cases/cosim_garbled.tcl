# Settings of the band-select FSM with a garbled line
set cosim(RATIO) 1
set cosim(BOTH_EDGES) 1
set cosim(WINDOW) twenty-five
set cosim(SHORT) 10
set cosim(SHORT_STEPS) 4
set cosim(SETTLE) 1
set cosim(CLOSE) 1
set cosim(WIDTH) 12
set cosim(ref_period_ns) 2.0
