wcd walker bench

* top level
xtop n1 n2 0 wcd_mid scale=3
xp n1 n2 0
+ wcd_leaf
vn1 n1 0 1

.control
op
.endc
.end
