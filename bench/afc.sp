Shuvik afc: band-select search on the whole VCO, divider and search RTL
* ============================================================================
* afc.sp    band-select search, then the chosen band's tuning ends
* ============================================================================
* One search for 4.0 GHz from a 100 MHz reference in window 0 (count step
* 50 MHz), with vtune held at vcal, the 0.2 V end. The search ends near 1.49 us;
* vtune then steps to 1.0 V at a fixed time and the post measures both ends. The
* margin over every target and window is the logic bench's, on the band tables.

.param ndiv_value   = 40
.param window_value = 0
.param ref_period   = 10n
.param vcal         = 0.2
.param kick         = 8m
.param t_top        = 1.53u

* ---- whole VCO, divider and search logic ------------------------------------
.include $ROOT/bench/afc_search.inc

* ---- analysis --------------------------------------------------------------
* Only the tail of the run is kept: the post needs done, the band and the two
* frequency windows.
.save v(outp) v(outn) v(vt) v(vdd) v(b0) v(b1) v(b2) v(busy) v(done) v(range_error)

.control
* the times of the .param lines above
let t_top = 1.53u
let t_stop = 1.56u
let t_save = 1.505u
set wr_singlescale
set wr_vecnames
* The 5 ps step of the other benches: a longer one costs more, through rejected
* time points (design notes, section 4.3).
tran 2p $&t_stop $&t_save 5p
rusage time traniter tranpoints accept rejected
let vout = v(outp) - v(outn)
let vtune = v(vt)
let b0 = v(b0)
let b1 = v(b1)
let b2 = v(b2)
let busy = v(busy)
let done = v(done)
let error = v(range_error)
let vdd = v(vdd)
wrdata afc.dat vout vtune vdd b0 b1 b2 busy done error
let afc_target_mhz = 4000
let afc_t_top_ns = t_top*1e9
let afc_t_stop_ns = t_stop*1e9
print afc_target_mhz afc_t_top_ns afc_t_stop_ns
.endc
.end
