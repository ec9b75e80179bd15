* ---------------------------------------------------------------------------
* outputs.spice: four CML-to-CMOS buffers with matched TSPC loads
* ---------------------------------------------------------------------------
.subckt outputs i ib q qb en out_i out_q out_ib out_qb vdd vss

* divider to converters, about 20 um
xw_i  i  vss cparasitic C=3f
xw_ib ib vss cparasitic C=3f
xw_q  q  vss cparasitic C=3f
xw_qb qb vss cparasitic C=3f

* buffers
xi  i  ib out_i  en vdd vss cml2cmos
xib ib i  out_ib en vdd vss cml2cmos
xq  q  qb out_q  en vdd vss cml2cmos
xqb qb q  out_qb en vdd vss cml2cmos

* dummy clock loads; out_i drives the first div16 stage instead
xload_q  out_q  load_q_q  load_q_qb  vdd vss tspc_div2
xload_ib out_ib load_ib_q load_ib_qb vdd vss tspc_div2
xload_qb out_qb load_qb_q load_qb_qb vdd vss tspc_div2

.ends outputs
