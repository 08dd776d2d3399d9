# After the clock tree (POST_CTS_TCL; the flow's own repair there is skipped, SKIP_CTS_REPAIR_TIMING = 1).
# The SDC's port delays count from the mean clock arrival at the registers (at_mean_arrival in
# constraint.sdc), which exists only once the tree does: mark the tree built, read the SDC again, then
# repair setup and hold at both corners and legalise (signoff help closing, 'Every kit'; signoff help timing).
# SDC_FILE is erased by this stage, so config.mk passes the path as TI_CORRECT_SDC.
set ::clock_tree_built 1
log_cmd read_sdc $::env(TI_CORRECT_SDC)
estimate_parasitics -placement
# Without buffering moves: on this block the setup repair's rebuffering put chains of 30 and more
# sg13g2_buf_1 in series on critical paths (xb -> sum_b: some 4 ns of buffers, trial on the first
# RTL, 2026-12-20; the RTL's author saw the same on the second). Sizing, pin swaps, cloning and load
# splitting remain, and hold repair still buffers.
repair_timing_helper -skip_buffering
set result [catch { detailed_placement } msg]
if { $result != 0 } {
  error "Detailed placement after the post-CTS repair failed: $msg"
}
check_placement -verbose
report_metrics 4 "cts post-repair"
