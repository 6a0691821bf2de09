*-----------------------------------------------------------------------
* standby_top_unknown.sp    Top level with a pin of no standby level
*-----------------------------------------------------------------------
.subckt fcpll vdd vss ref ck ckb band0 spare_enable
R1 ref ck 1k
.ends fcpll
