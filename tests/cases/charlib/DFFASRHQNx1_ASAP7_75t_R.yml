# ff (IQN, IQNN): clocked_on CLK, next_state !D, preset !RESETN, clear !SETN,
# clear_preset_var1 L, clear_preset_var2 L; QN = IQN
inputs: [D]
outputs: [QN]
clock: posedge CLK
set: negedge RESETN
reset: negedge SETN
flops: [IQN, IQNN]
functions: QN<=!D
