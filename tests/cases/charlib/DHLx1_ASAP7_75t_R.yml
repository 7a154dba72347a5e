# latch (IQ, IQN): enable CLK, data_in D; Q = IQ
# CharLib 1.0.0 has no latch form, so the latch is given as a flop that takes D
# on the rising edge of its enable.
inputs: [D]
outputs: [Q]
clock: posedge CLK
flops: [IQ, IQN]
functions: Q<=D
