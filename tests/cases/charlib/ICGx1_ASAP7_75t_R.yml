# latch_posedge_precontrol: IQ follows ENA | SE while CLK is low; GCLK = CLK & IQ
# CharLib 1.0.0 has no latch or clock-gating form, so the cell is given as a
# flop that takes ENA | SE on the rising edge of CLK.
inputs: [ENA, SE]
outputs: [GCLK]
clock: posedge CLK
flops: [IQ]
functions: GCLK<=ENA|SE
