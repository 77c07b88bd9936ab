clkgen testbench
* =============================================================================
* clkgen.sp   Phase timing and power of the clock generator
* =============================================================================

* -----------------------------------------------------------------------------
* Supply and clock
* -----------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vss     vss     0       0
Vclk    clksrc  0       pulse(0 {vdd} 100n 2n 2n 974.5625n 1953.125n)
Rclk    clksrc  clk     200

Xdut vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat clkgen

* -----------------------------------------------------------------------------
* Switch and comparator loads
* -----------------------------------------------------------------------------
XCph1   ph1     vss     sky130_fd_pr__cap_mim_m3_1 w=14   l=14     $ 0.4 pF
XCph1b  ph1b    vss     sky130_fd_pr__cap_mim_m3_1 w=14   l=14     $ 0.4 pF
XCph1e  ph1e    vss     sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1   $ 0.3 pF
XCph1eb ph1eb   vss     sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1   $ 0.3 pF
XCph2   ph2     vss     sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1   $ 0.3 pF
XCph2b  ph2b    vss     sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1   $ 0.3 pF
XCph2e  ph2e    vss     sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1   $ 0.3 pF
XCph2eb ph2eb   vss     sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1   $ 0.3 pF
XClat   lat     vss     sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51   $ 0.15 pF

.save v(vdd) v(ph1) v(ph1b) v(ph1e) v(ph2) v(ph2e) v(lat) i(Vdd)
.tran 0.2n 5.96u

.control
run
let half = v(vdd)[0]/2
let cycle_start = 100n+1953.125n
let cycle_end = 100n+2*1953.125n

* second-cycle edges at the 50% points
meas tran t_ph1_rise   when v(ph1)=$&half  rise=2
meas tran t_ph1_fall   when v(ph1)=$&half  fall=2
meas tran t_ph1e_rise  when v(ph1e)=$&half rise=2
meas tran t_ph1e_fall  when v(ph1e)=$&half fall=2
meas tran t_ph2_fall   when v(ph2)=$&half  fall=2
meas tran t_ph2_rise   when v(ph2)=$&half  rise=2
meas tran t_ph2_last   when v(ph2)=$&half  fall=3
meas tran t_ph2e_last  when v(ph2e)=$&half fall=3
meas tran t_ph2e_rise  when v(ph2e)=$&half rise=2
meas tran t_lat_rise   when v(lat)=$&half  rise=2
meas tran t_lat_fall   when v(lat)=$&half  fall=1 td=$&t_lat_rise
meas tran t_ph1e_next  when v(ph1e)=$&half rise=1 td=$&t_lat_rise

* phase gaps and leads
let gap_12 = (t_ph2_rise - t_ph1_fall)*1e9
let gap_21 = (t_ph1_rise - t_ph2_fall)*1e9
let nonoverlap_ns = gap_12
if gap_21 < gap_12
  let nonoverlap_ns = gap_21
end
let ph1e_lead_ns = (t_ph1_fall - t_ph1e_fall)*1e9
let ph2e_lead_ns = (t_ph2_last - t_ph2e_last)*1e9

* the early phases must also clear the opposite late phase
let early_gap_12 = (t_ph2e_rise - t_ph1_fall)*1e9
let early_gap_21 = (t_ph1e_rise - t_ph2_fall)*1e9
let early_gap_ns = early_gap_12
if early_gap_21 < early_gap_12
  let early_gap_ns = early_gap_21
end

* strobe
let lat_delay_ns = (t_lat_rise - t_ph1e_fall)*1e9
let lat_high_ns = (t_lat_fall - t_lat_rise)*1e9
let lat_clear_ns = (t_ph1e_next - t_lat_fall)*1e9

* supply power over one whole cycle
meas tran i_vdd avg i(Vdd) from=$&cycle_start to=$&cycle_end
let power_uw = -i_vdd*v(vdd)[0]*1e6

print nonoverlap_ns ph1e_lead_ns ph2e_lead_ns early_gap_ns lat_delay_ns lat_high_ns lat_clear_ns power_uw
.endc
.end
