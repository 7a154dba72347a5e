# ff (IQN, IQNN): clocked_on CLK, next_state (!D * !SE) + (!D * !SI) + (SE * !SI); QN = IQN
# Every negated name stands in parentheses, because CharLib evaluates a
# function as Python, where "A & not B" is a syntax error.
inputs: [D, SE, SI]
outputs: [QN]
clock: posedge CLK
flops: [IQN, IQNN]
functions: QN<=((!D)&(!SE))|((!D)&(!SI))|(SE&(!SI))
