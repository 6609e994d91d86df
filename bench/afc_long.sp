Shuvik afc_long: band-select search in the longest window
* ============================================================================
* afc_long.sp    search in window 3, outside CI
* ============================================================================
* One search for 3.944 GHz, the middle of the overlap of bands 3 and 4 at tt,
* from a 98.6 MHz reference (ndiv 40) in window 3, a count step of 6.16 MHz,
* with vtune held at vcal, the 0.2 V end. The search ends near 8.33 us; vtune
* then steps to 1.0 V.

.param ndiv_value   = 40
.param window_value = 3
.param ref_period   = 10.142n
.param vcal         = 0.2
.param kick         = 8m
.param t_top        = 8.37u

* ---- whole VCO, divider and search logic ------------------------------------
.include $ROOT/bench/afc_search.inc

* ---- analysis --------------------------------------------------------------
* Only the tail of the run is kept: the post needs done, the band and the two
* frequency windows.
.save v(outp) v(outn) v(vt) v(vdd) v(b0) v(b1) v(b2) v(busy) v(done) v(range_error)

.control
* the times of the .param lines above
let t_top = 8.37u
let t_stop = 8.40u
let t_save = 8.345u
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
let afc_target_mhz = 3944
let afc_t_top_ns = t_top*1e9
let afc_t_stop_ns = t_stop*1e9
print afc_target_mhz afc_t_top_ns afc_t_stop_ns
.endc
.end
