.subckt buffer in out ib vdda vss
xcore in out out ib vdda vss buffer_core
.ends buffer
