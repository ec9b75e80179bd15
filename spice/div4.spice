* ---------------------------------------------------------------------------
* div4.spice: two TSPC stages
* ---------------------------------------------------------------------------
.subckt div4 clk out outb vdd vss
x1 clk    stage1 stage1b vdd vss tspc_div2
x2 stage1 out    outb    vdd vss tspc_div2
.ends div4
