# ff (IQN, IQNN): clocked_on !CLK, next_state !D; QN = IQN
inputs: [D]
outputs: [QN]
clock: negedge CLK
flops: [IQN, IQNN]
functions: QN<=!D
