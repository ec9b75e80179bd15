* tspc.sp: TSPC case deck
x1 clk q qb vdd 0 tspc_div2
.end
