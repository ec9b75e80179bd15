* quad.sp: quadrature case deck
xdiv inp inn i ib q qb ibias vdd 0 cml_div2
xff i ib vdd 0 tspc_div2
.end
