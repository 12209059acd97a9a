"""Readers of the sequencer testbench and the flow"""

import json

import pytest

from dualgain import flow, seqtb


def write_bench(folder, body):
    """Write a one-module testbench and return its path."""
    path = folder / "tiny_tb.sv"
    path.write_text("`timescale 1ns/1ps\nmodule tiny_tb;\n  initial begin\n" + body
                    + "\n  end\nendmodule\n")
    return path


def flow_folders(folder):
    """Return the flow's folders under a test folder, made empty."""
    folders = {kind: folder / kind for kind in ("logs", "reports", "results")}
    for path in folders.values():
        path.mkdir()
    return folders


def test_bench_counts_are_read(tmp_path):
    source = write_bench(tmp_path, '    $display("failures = 3");\n    $finish;')
    assert seqtb.simulate("tiny_tb", (source,), tmp_path)["failures"] == 3


def test_bench_that_does_not_compile_fails(tmp_path):
    source = write_bench(tmp_path, "    this is not verilog;")
    with pytest.raises(seqtb.BenchError, match="did not compile"):
        seqtb.simulate("tiny_tb", (source,), tmp_path)


def test_bench_that_stops_early_fails(tmp_path):
    source = write_bench(tmp_path, '    $display("failures = 0");')
    with pytest.raises(seqtb.BenchError, match="stopped before its end"):
        seqtb.simulate("tiny_tb", (source,), tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(seqtb.BenchError, match="source missing"):
        seqtb.simulate("tiny_tb", (tmp_path / "absent.sv",), tmp_path)


def test_worst_slack_of_each_corner_is_read(tmp_path):
    folders = flow_folders(tmp_path)
    (folders["reports"] / "corner_slack.txt").write_text(
        "setup slow 76.8304\nhold slow 0.6675\nsetup fast 78.9970\nhold fast -0.0100\n")
    slacks = flow.corner_slacks(folders)
    assert slacks["hold", "fast"] == -0.01
    assert slacks["setup", "slow"] == 76.8304


def test_garbled_or_short_slack_report_fails(tmp_path):
    folders = flow_folders(tmp_path)
    report = folders["reports"] / "corner_slack.txt"
    report.write_text("setup slow 76.8\nhold slow nan?\n")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(folders)
    report.write_text("setup slow 76.8\nhold slow INF\nsetup fast 79.0\nhold fast 0.2\n")
    with pytest.raises(flow.FlowError, match="no finite slack"):
        flow.corner_slacks(folders)
    report.write_text("setup slow 1e30\nhold slow 0.6\nsetup fast 79.0\nhold fast 0.2\n")
    with pytest.raises(flow.FlowError, match="no finite slack"):
        flow.corner_slacks(folders)
    report.write_text("setup slow 76.8\nhold slow 0.6\nsetup fast 79.0\n")
    with pytest.raises(flow.FlowError, match="no hold slack at fast"):
        flow.corner_slacks(folders)


def test_route_metric_must_be_present(tmp_path):
    folders = flow_folders(tmp_path)
    path = folders["logs"] / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__wirelength": 1000}))
    with pytest.raises(flow.FlowError, match="drc_errors"):
        flow.route_violations(folders)
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    assert flow.route_violations(folders) == 2


def test_derates_must_survive_to_the_final_constraints(tmp_path):
    folders = flow_folders(tmp_path)
    path = folders["results"] / "6_1_fill.sdc"
    path.write_text("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    flow.check_derates(folders)
    path.write_text("set_timing_derate -early 0.9500\n")
    with pytest.raises(flow.FlowError, match="late"):
        flow.check_derates(folders)
