*-----------------------------------------------------------------------
* standby_top_none.sp    Netlist without the top level
*-----------------------------------------------------------------------
.subckt fcpll_core vdd vss ref ck
R1 ref ck 1k
.ends fcpll_core
