Shuvik pair: operating point and small-signal gain
* ============================================================================
* pair.sp    cross-coupled pair leaf alone, diode-connected at 4.0 mA
* ============================================================================

* ---- supplies and sources --------------------------------------------------
itail  0      tap    4m
vsense tap    drain  0

* ---- device under test -----------------------------------------------------
* Gates and drains share tap, as the centre taps tie them at DC.
x1     drain  drain  drain  drain  0   shuvik_pair

* ---- analysis --------------------------------------------------------------
.control
op
let gm_ms = @n.x1.xm1.nsg13_lv_nmos[gm] * 1e3
let cgg_ff = @n.x1.xm1.nsg13_lv_nmos[cgg] * 1e15
let cdd_ff = @n.x1.xm1.nsg13_lv_nmos[cdd] * 1e15
let i_device_ma = @n.x1.xm1.nsg13_lv_nmos[ids] * 1e3
echo "v_tap_v = $&v(tap)"
echo "i_device_ma = $&i_device_ma"
echo "gm_ms = $&gm_ms"
echo "cgg_ff = $&cgg_ff"
echo "cdd_ff = $&cdd_ff"
.endc
.end
