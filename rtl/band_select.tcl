# Settings of the band-select FSM in the cal bench

# Count both edges at ratio 1, so that the transistor transient stays short
set cosim(RATIO) 1
set cosim(BOTH_EDGES) 1

# Time every step in cycles of the bench's reference
set cosim(WINDOW) 25
set cosim(SHORT) 10
set cosim(SHORT_STEPS) 4
set cosim(SETTLE) 1
set cosim(CLOSE) 1
set cosim(WIDTH) 12

# Run the bench's reference at twice the silicon reference
#
# Silicon counts rising edges at ratio 16 over 16 times as many cycles,
# so its counts equal the bench's when its reference runs at half the
# bench's rate.
set cosim(ref_period_ns) 2.0
