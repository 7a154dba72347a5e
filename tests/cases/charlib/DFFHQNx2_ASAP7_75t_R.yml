# ff (IQN, IQNN): clocked_on CLK, next_state !D; QN = IQN
inputs: [D]
outputs: [QN]
clock: posedge CLK
flops: [IQN, IQNN]
functions: QN<=!D
