* nor3_1 with its output held, one operating point
.include "$models"
$netlist
.temp 25
v_vpwr vpwr 0 1.8
v_vpb vpb 0 1.8
v_vgnd vgnd 0 0
v_vnb vnb 0 0
v_a a 0 $a
v_b b 0 0
v_c c 0 0
v_y y 0 $y
$instance
.control
op
let current = i(v_y)
echo "@current $$&current"
quit
.endc
.end
