* loop_zero_state.sp - nodesets of the zero state for the loop bench
*------------------------------------------------------------------------------
* loop_zero_state.sp
* Loop bench operating point forced to the zero state
*------------------------------------------------------------------------------
* tests/test_loop_case.py puts these lines in place of the nodesets that
* benches/loop.sp takes from its settled transient.
* Zero state: every loop node at its off rail, the case that must fail
let rail = v(vdd)[last]
let value = 0
alterparam set_vn1 = $&value
let value = 0
alterparam set_vn1b = $&value
let value = rail
alterparam set_vpp = $&value
let value = rail
alterparam set_vpc = $&value
let value = rail
alterparam set_vpcb = $&value
let value = 0
alterparam set_vctat = $&value
let value = 0
alterparam set_vcn = $&value
let value = rail
alterparam set_vcp = $&value
let value = 0
alterparam set_va = $&value
let value = 0
alterparam set_r2 = $&value
let value = rail
alterparam set_vps = $&value
let value = rail
alterparam set_itrim = $&value
let value = rail
alterparam set_vp = $&value
let value = 0
alterparam set_vnrc = $&value
let value = 0
alterparam set_vnr = $&value
let value = rail
alterparam set_run = $&value
