* ---------------------------------------------------------------------------
* div16.spice: feedback divider, four TSPC stages
* ---------------------------------------------------------------------------
.subckt div16 clk out outb vdd vss
x1 clk    stage1 stage1b vdd vss tspc_div2
x2 stage1 stage2 stage2b vdd vss tspc_div2
x3 stage2 stage3 stage3b vdd vss tspc_div2
x4 stage3 out    outb    vdd vss tspc_div2
.ends div16
