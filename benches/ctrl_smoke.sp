inibit_ctrl smoke test: latch delay, flag timing and reset release

* Run from the project root after `make ctrl`, with a .spiceinit that sets
* num_threads=1, ngbehavior=hsa and ng_nomodcheck.

* CORNER
* For the slow corner, change tt to ss on the .lib line, supply to 1.1 and
* .temp to 0.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.2
.temp 27

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/inibit_latchen.spice
.include cells/inibit_inlatch.spice
.include build/inibit_ctrl.spice

* SUPPLY
Vvdd vdd 0 {supply}
Vvss vss 0 0

* STIMULUS
* CLK rises at 20 + 40k ns and falls at 40k ns. RSTN is released at 10 ns
* (low phase), asserted again at 205 ns and released at 230 ns (high phase).
* CEN stays low across both releases, so the flags would rise at once if the
* reset release did not hold them. The cycles between are a read, a write,
* an idle cycle and a read. A0 moves late in the low phases of the last two,
* because at ss the latches open only several ns after CLK falls.
Vclk clk_source 0 PWL(0 0 19.95n 0 20.05n {supply} 39.95n {supply} 40.05n 0 59.95n 0) r=19.95n
Vrstn rstn_source 0 PWL(0 0 9.95n 0 10.05n {supply} 204.95n {supply} 205.05n 0
+ 229.95n 0 230.05n {supply})
Vcen cen_source 0 PWL(0 0 104.95n 0 105.05n {supply} 144.95n {supply} 145.05n 0)
Vwen wen_source 0 PWL(0 {supply} 64.95n {supply} 65.05n 0 104.95n 0 105.05n {supply})
Va0 a0_source 0 PWL(0 0 133.95n 0 134.05n {supply} 173.95n {supply} 174.05n 0)
Vlow low_source 0 0

* INPUT BUFFERS
Xbuf_clk clk_source vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Xbuf_rstn rstn_source vss vss vdd vdd rstn sky130_fd_sc_hd__buf_2
Xbuf_cen cen_source vss vss vdd vdd cen sky130_fd_sc_hd__buf_2
Xbuf_wen wen_source vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
Xbuf_a0 a0_source vss vss vdd vdd a0 sky130_fd_sc_hd__buf_2
Xbuf_low low_source vss vss vdd vdd low sky130_fd_sc_hd__buf_2

* WINDOWS
* Stand-ins for the window gate, so that RDENF and WRENF close the loop.
Xand_read clk rd vss vss vdd vdd rdenf sky130_fd_sc_hd__and2_1
Xand_write clk wr vss vss vdd vdd wrenf sky130_fd_sc_hd__and2_1

* CONTROLLER
Xctrl clk rstn cen wen a0 low low low low low low low low low rdenf wrenf
+ aq0 aq1 aq2 aq3 aq4 aq5 dq0 dq1 dq2 dq3 rd wr vdd vss inibit_ctrl

* LOADS
* Six gate inputs on each address line (predecoder), two on each data line
* (write driver latches). RD and WR drive the and2 cells above.
.subckt address_load in vdd vss
X1 in vss vss vdd vdd out1 sky130_fd_sc_hd__inv_1
X2 in vss vss vdd vdd out2 sky130_fd_sc_hd__inv_1
X3 in vss vss vdd vdd out3 sky130_fd_sc_hd__inv_1
X4 in vss vss vdd vdd out4 sky130_fd_sc_hd__inv_1
X5 in vss vss vdd vdd out5 sky130_fd_sc_hd__inv_1
X6 in vss vss vdd vdd out6 sky130_fd_sc_hd__inv_1
.ends address_load

.subckt data_load in vdd vss
X1 in vss vss vdd vdd out1 sky130_fd_sc_hd__inv_1
X2 in vss vss vdd vdd out2 sky130_fd_sc_hd__inv_1
.ends data_load

Xload_aq0 aq0 vdd vss address_load
Xload_aq1 aq1 vdd vss address_load
Xload_aq2 aq2 vdd vss address_load
Xload_aq3 aq3 vdd vss address_load
Xload_aq4 aq4 vdd vss address_load
Xload_aq5 aq5 vdd vss address_load
Xload_dq0 dq0 vdd vss data_load
Xload_dq1 dq1 vdd vss data_load
Xload_dq2 dq2 vdd vss data_load
Xload_dq3 dq3 vdd vss data_load

.control
save clk a0 aq0 rd wr vdd
tran 5p 255n 0 20p

* A measure that fails keeps its old value, so every one starts at a value
* it cannot take (-1 s, -10 V) and is checked before use.
let failed = 0
meas tran supply_level FIND v(vdd) AT=1n
let half = supply_level / 2

* LATCH D TO Q
let a0_rise = -1
let a0_fall = -1
meas tran a0_rise TRIG v(a0) VAL=$&half RISE=1 TD=130n TARG v(aq0) VAL=$&half RISE=1 TD=130n
meas tran a0_fall TRIG v(a0) VAL=$&half FALL=1 TD=170n TARG v(aq0) VAL=$&half FALL=1 TD=170n

* FLAGS AFTER CLK FALL
* The read is set up in the high phase before the fall at 160 ns, after an
* idle cycle. The write follows a read, so it waits for RDENF to fall.
let rd_delay = -1
let wr_delay = -1
meas tran rd_delay TRIG v(clk) VAL=$&half FALL=1 TD=155n TARG v(rd) VAL=$&half RISE=1 TD=155n
meas tran wr_delay TRIG v(clk) VAL=$&half FALL=1 TD=75n TARG v(wr) VAL=$&half RISE=1 TD=75n

* RESET RELEASE
* Each check is 1 when RD and WR stay low from the release to the next CLK
* fall and RD rises within 10 ns after that fall.
let rd_max_low = -10
let wr_max_low = -10
let rd_up_low = -1
meas tran rd_max_low MAX v(rd) FROM=10.2n TO=40n
meas tran wr_max_low MAX v(wr) FROM=10.2n TO=40n
meas tran rd_up_low WHEN v(rd)=$&half RISE=1 FROM=40n TO=50n

let rd_max_high = -10
let wr_max_high = -10
let rd_up_high = -1
meas tran rd_max_high MAX v(rd) FROM=230.2n TO=240n
meas tran wr_max_high MAX v(wr) FROM=230.2n TO=240n
meas tran rd_up_high WHEN v(rd)=$&half RISE=1 FROM=240n TO=250n

* REPORT
if a0_rise < 0
  echo "error: A0 to AQ0 rise not measured"
  let failed = failed + 1
else
  let a0_to_aq0_rise_ns = a0_rise * 1e9
  echo "a0_to_aq0_rise_ns = $&a0_to_aq0_rise_ns"
end
if a0_fall < 0
  echo "error: A0 to AQ0 fall not measured"
  let failed = failed + 1
else
  let a0_to_aq0_fall_ns = a0_fall * 1e9
  echo "a0_to_aq0_fall_ns = $&a0_to_aq0_fall_ns"
end
if rd_delay < 0
  echo "error: CLK fall to RD not measured"
  let failed = failed + 1
else
  let clk_fall_to_rd_ns = rd_delay * 1e9
  echo "clk_fall_to_rd_ns = $&clk_fall_to_rd_ns"
end
if wr_delay < 0
  echo "error: CLK fall to WR not measured"
  let failed = failed + 1
else
  let clk_fall_to_wr_ns = wr_delay * 1e9
  echo "clk_fall_to_wr_ns = $&clk_fall_to_wr_ns"
end

let reset_low_phase_ok = 0
if rd_max_low > -5 & wr_max_low > -5 & rd_max_low < half & wr_max_low < half & rd_up_low > 0
  let reset_low_phase_ok = 1
end
echo "reset_low_phase_ok = $&reset_low_phase_ok"
let reset_high_phase_ok = 0
if rd_max_high > -5 & wr_max_high > -5 & rd_max_high < half & wr_max_high < half & rd_up_high > 0
  let reset_high_phase_ok = 1
end
echo "reset_high_phase_ok = $&reset_high_phase_ok"

if failed > 0
  quit 1
end
quit 0
.endc

.end
