Sequencer drive demonstration

* supply and sequencer
Vdd vdd 0 {vdd}
.param seq_clocks=125 seq_start=0.3u seq_period=5u
.include bench/seq_drive.inc

* switch driver loads of about 5 fF
XCrst rst 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1
XChdr hdr 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1
XCtx tx 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1
XCs_lr s_lr 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1
XCs_hr s_hr 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1
XCs_hs s_hs 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1
XCs_ls s_ls 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1
XCb_lr b_lr 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1
XCb_hr b_hr 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1
XCb_hs b_hs 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1
XCb_ls b_ls 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1
XCaz az 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1
XCrx_h rx_h 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1
XCrd_h rd_h 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1
XCrx_l rx_l 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1
XCrd_l rd_l 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1
XCvalid_h valid_h 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1
XCvalid_l valid_l 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1

.control
save vdd seq_start_in rst hdr tx s_lr s_hr s_hs s_ls b_lr b_hr b_hs b_ls az rx_h rd_h rx_l rd_l valid_h valid_l

* Run one frame with two more starts inside it
echo "seqdemo: one frame, starts at 0.3, 5.3 and 10.3 us"
tran 1n 12.5u
let half = 0.5 * v(vdd)[0]

* Convert each line to a logic level
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let q_rst = v(rst) gt half
let q_tx = v(tx) gt half
let q_s_lr = v(s_lr) gt half
let q_s_hr = v(s_hr) gt half
let q_s_hs = v(s_hs) gt half
let q_s_ls = v(s_ls) gt half
let q_b_lr = v(b_lr) gt half
let q_b_hr = v(b_hr) gt half
let q_b_hs = v(b_hs) gt half
let q_b_ls = v(b_ls) gt half
let q_az = v(az) gt half
let q_rx_h = v(rx_h) gt half
let q_rd_h = v(rd_h) gt half
let q_rx_l = v(rx_l) gt half
let q_rd_l = v(rd_l) gt half
let q_valid_l = v(valid_l) gt half

* Sum the time that a forbidden pair is closed together
* Plates may close together only for a precharge, while rst holds the column at its reset level.
let plates = q_s_lr*q_s_hr + q_s_lr*q_s_hs + q_s_lr*q_s_ls + q_s_hr*q_s_hs + q_s_hr*q_s_ls + q_s_hs*q_s_ls
let plates = plates + q_b_lr*q_b_hr + q_b_lr*q_b_hs + q_b_lr*q_b_ls + q_b_hr*q_b_hs + q_b_hr*q_b_ls + q_b_hs*q_b_ls
let pairs = plates * (1 - q_rst)
let pairs = pairs + (q_rx_h + q_rd_h)*(q_rx_l + q_rd_l) + q_az*q_rd_h + q_az*q_rd_l + q_rst*q_tx
let pairs = pairs + (q_s_hr + q_s_hs + q_b_hr + q_b_hs)*(q_rx_h + q_rd_h)
let pairs = pairs + (q_s_lr + q_s_ls + q_b_lr + q_b_ls)*(q_rx_l + q_rd_l)
let forbidden = pairs gt 0
let overlap = mean(forbidden[1,n-1] * dt) * (n - 1)

* Time az and an x-side gate are closed together, one tick a read by design
let az_rx = q_az*(q_rx_h + q_rx_l)
let az_rx_time = mean(az_rx[1,n-1] * dt) * (n - 1)
let precharge = plates * q_rst
let precharge_time = mean((precharge[1,n-1] gt 0) * dt) * (n - 1)

* Add any bottom plate that opens after its top plate, at every opening of the frame
* The measures print into /dev/null, because every line of the form name = value is read as a figure.
meas tran b_lr_open1 WHEN v(b_lr)=$&half FALL=1 > /dev/null
meas tran s_lr_open1 WHEN v(s_lr)=$&half FALL=1 > /dev/null
meas tran b_lr_open2 WHEN v(b_lr)=$&half FALL=2 > /dev/null
meas tran s_lr_open2 WHEN v(s_lr)=$&half FALL=2 > /dev/null
meas tran b_hr_open1 WHEN v(b_hr)=$&half FALL=1 > /dev/null
meas tran s_hr_open1 WHEN v(s_hr)=$&half FALL=1 > /dev/null
meas tran b_hr_open2 WHEN v(b_hr)=$&half FALL=2 > /dev/null
meas tran s_hr_open2 WHEN v(s_hr)=$&half FALL=2 > /dev/null
meas tran b_hr_open3 WHEN v(b_hr)=$&half FALL=3 > /dev/null
meas tran s_hr_open3 WHEN v(s_hr)=$&half FALL=3 > /dev/null
meas tran b_hs_open1 WHEN v(b_hs)=$&half FALL=1 > /dev/null
meas tran s_hs_open1 WHEN v(s_hs)=$&half FALL=1 > /dev/null
meas tran b_hs_open2 WHEN v(b_hs)=$&half FALL=2 > /dev/null
meas tran s_hs_open2 WHEN v(s_hs)=$&half FALL=2 > /dev/null
meas tran b_hs_open3 WHEN v(b_hs)=$&half FALL=3 > /dev/null
meas tran s_hs_open3 WHEN v(s_hs)=$&half FALL=3 > /dev/null
meas tran b_ls_open1 WHEN v(b_ls)=$&half FALL=1 > /dev/null
meas tran s_ls_open1 WHEN v(s_ls)=$&half FALL=1 > /dev/null
meas tran b_ls_open2 WHEN v(b_ls)=$&half FALL=2 > /dev/null
meas tran s_ls_open2 WHEN v(s_ls)=$&half FALL=2 > /dev/null
let gaps = vector(10)
let gaps[0] = s_lr_open1 - b_lr_open1
let gaps[1] = s_lr_open2 - b_lr_open2
let gaps[2] = s_hr_open1 - b_hr_open1
let gaps[3] = s_hr_open2 - b_hr_open2
let gaps[4] = s_hr_open3 - b_hr_open3
let gaps[5] = s_hs_open1 - b_hs_open1
let gaps[6] = s_hs_open2 - b_hs_open2
let gaps[7] = s_hs_open3 - b_hs_open3
let gaps[8] = s_ls_open1 - b_ls_open1
let gaps[9] = s_ls_open2 - b_ls_open2
let gap = vecmin(gaps)
if gap lt 0
  let overlap = overlap - gap
end

* Count rising edges
let rises_rd_h = mean((q_rd_h[1,n-1] - q_rd_h[0,n-2]) gt 0) * (n - 1)
let rises_valid_l = mean((q_valid_l[1,n-1] - q_valid_l[0,n-2]) gt 0) * (n - 1)

* Time the frame from start to the end of valid_l
meas tran start_edge WHEN v(seq_start_in)=$&half RISE=1 > /dev/null
meas tran valid_l_end WHEN v(valid_l)=$&half FALL=1 > /dev/null
let frame = (valid_l_end - start_edge) * 1e6

let overlap_ns = overlap * 1e9
let gap_ns = gap * 1e9
let az_rx_ns = az_rx_time * 1e9
let precharge_ns = precharge_time * 1e9
echo "frame_us = $&frame"
echo "edges_rd_h = $&rises_rd_h"
echo "frames = $&rises_valid_l"
echo "overlap_ns = $&overlap_ns"
echo "bs_gap_ns = $&gap_ns"
echo "az_rx_ns = $&az_rx_ns"
echo "precharge_ns = $&precharge_ns"
.endc
.end
