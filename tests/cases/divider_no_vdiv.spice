* Divider stand-in without its VDIV port

.subckt tahboost_div VOUT VSS
iload VOUT VSS 2n
.ends
