import pytest

from flow import run

SLOW = """\
== corner
corner slow
library /kit/sg13g2_stdcell_slow_1p08V_125C.lib
== parasitics
Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
== unconnected
== checks
== clocks
clock clk period 2.857000
== derate
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
== setup
max_delay/setup group asynchronous

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
count[1]$_DFF_PP0_/RESET_B (sg13g2_dfrbpq_1)    2.8492    0.8957    1.9536 (MET)

max_delay/setup group clk

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
fb (output)                             2.2856    0.9882    1.2974 (MET)

worst slack max 1.2974
== hold
min_delay/hold group asynchronous

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
fb$_DFF_PP0_/RESET_B (sg13g2_dfrbpq_1)    0.0824    0.8333    0.7509 (MET)

min_delay/hold group clk

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
fb$_DFF_PP0_/D (sg13g2_dfrbpq_1)        0.2388    0.6717    0.4330 (MET)

worst slack min 0.4330
== end
"""

# The fast corner has less hold slack and more setup slack than the slow one
FAST = (SLOW.replace("slow_1p08V_125C", "fast_1p32V_m40C").replace("corner slow", "corner fast")
        .replace("2.2856    0.9882    1.2974", "2.2856    0.4156    1.8700")
        .replace("worst slack max 1.2974", "worst slack max 1.8700")
        .replace("0.2388    0.6717    0.4330", "0.0994    0.2816    0.1822")
        .replace("worst slack min 0.4330", "worst slack min 0.1822"))

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 13 violations.
[INFO DRT-0199]   Number of violations = 31.
Viol/Layer      Metal1   Via1 Metal2 Metal3
Metal Spacing        0      0      9      0
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
Total wire length = 856 um.
"""

DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:_034_ net:_035_
\tbbox = ( 23.1, 45.2 ) - ( 23.5, 45.6 ) on Layer Metal2
violation type: Short
\tsrcs: net:clk net:_012_
\tbbox = ( 40.0, 50.1 ) - ( 40.2, 50.3 ) on Layer Metal3
"""


# TIMING REPORT

def test_known_corner():
    corner = run.parse_timing(SLOW)
    assert corner["corner"] == "slow"
    assert corner["libraries"] == ["/kit/sg13g2_stdcell_slow_1p08V_125C.lib"]
    assert corner["setup_slack_ns"] == pytest.approx(1.2974, abs=1e-4)
    assert corner["hold_slack_ns"] == pytest.approx(0.4330, abs=1e-4)
    assert corner["period_ns"] == pytest.approx(2.857, abs=1e-6)
    assert corner["derate_pct"] == pytest.approx(5.0, abs=1e-6)


def test_dummy_load_may_lack_parasitics():
    text = SLOW.replace("Found 0 unannotated drivers.\n", "Found 1 unannotated drivers.\n clkload0/X\n")
    assert run.parse_timing(text.replace("== unconnected\n", "== unconnected\nclkload0/X\n"))["corner"] == "slow"
    with pytest.raises(run.ReportError):
        run.parse_timing(text)


def test_violated_slack_is_negative():
    text = (SLOW.replace("2.2856    0.9882    1.2974 (MET)", "2.2856    2.5000   -0.2144 (VIOLATED)")
            .replace("worst slack max 1.2974", "worst slack max -0.2144"))
    assert run.parse_timing(text)["setup_slack_ns"] == pytest.approx(-0.2144, abs=1e-4)


@pytest.mark.parametrize("old, new", [
    ("0.9882    1.2974 (MET)", "0.9882   -1.2974 (MET)"),          # sign swapped
    ("0.9882    1.2974 (MET)", "0.9882    2.5948 (MET)"),          # doubled
    ("0.6717    0.4330 (MET)", "0.6717   -0.4330 (VIOLATED)"),     # hold taken as required - arrival
    ("worst slack max 1.2974", "worst slack max 1.9536"),         # summary against its paths
])
def test_inconsistent_slack_fails(old, new):
    with pytest.raises(run.ReportError):
        run.parse_timing(SLOW.replace(old, new))


@pytest.mark.parametrize("lines, percent", [
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"], 5.0),
    (["set_timing_derate -early 0.9000", "set_timing_derate -late 1.0500"], 5.0),
    (["set_timing_derate -early -cell_delay 0.9500", "set_timing_derate -early -net_delay 0.9700",
      "set_timing_derate -late 1.0500"], 3.0),
    (["set_timing_derate -early -cell_delay 0.9500", "set_timing_derate -late -cell_delay 1.0500"], 0.0),
    (["set_timing_derate -late 1.0500"], 0.0),
])
def test_derate_is_the_smallest_applied(lines, percent):
    numbered = list(enumerate(lines, 1))
    assert run.parse_derate(numbered) == pytest.approx(percent, abs=1e-6)


# WORST OF THE CORNERS

@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_of_slow_and_fast(order):
    corners = [run.parse_timing(text) for text in order]
    figures = run.combine(corners, 0)
    assert figures["setup_slack_ns"] == pytest.approx(1.2974, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.1822, abs=1e-4)
    assert figures["corners_timed"] == 2
    assert figures["period_ns"] == pytest.approx(2.857)


def test_same_library_twice_counts_once():
    corner = run.parse_timing(SLOW)
    assert run.combine([corner, corner], 0)["corners_timed"] == 1


def test_figures_are_printed_one_a_line():
    figures = run.combine([run.parse_timing(SLOW), run.parse_timing(FAST)], 0)
    assert run.format_figures(figures).splitlines() == [
        "setup_slack_ns = 1.2974", "hold_slack_ns = 0.1822", "period_ns = 2.857",
        "derate_pct = 5", "corners_timed = 2", "route_violations = 0"]


# MISSING OR GARBLED

@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("== hold", "== hold times"),
    SLOW.replace("== derate\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n", "== derate\n"),
    SLOW.replace("worst slack min 0.4330\n", ""),
    SLOW.replace("fb (output)                             2.2856    0.9882    1.2974 (MET)",
                 "fb (output)                             2.2856    0.98x2    1.2974 (MET)"),
    SLOW.replace("== checks\n", "== checks\nWarning: There is 1 unconstrained endpoint.\n"),
    SLOW.replace("Found 0 unannotated drivers.", "Found 3 unannotated drivers."),
    SLOW.replace("== unconnected\n", ""),
    SLOW.replace("clock clk period 2.857000", "clock clk period"),
    "Error: cannot read file divider.spef\n" + SLOW,
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(run.ReportError):
        run.parse_timing(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(run.ReportError):
        run.read_report(tmp_path / "timing_slow.rpt")


def test_failed_measurement_prints_no_figures(monkeypatch, capsys):
    def missing(work, period=None):
        raise run.ReportError("section 'setup' not found")
    monkeypatch.setattr(run, "measure", missing)
    monkeypatch.setattr("sys.argv", ["run.py"])
    assert run.main() != 0
    assert capsys.readouterr().out == ""


# ROUTE VIOLATIONS

def test_clean_route():
    assert run.route_violations(ROUTE_LOG.format(count=0), "") == 0


def test_route_with_violations():
    assert run.route_violations(ROUTE_LOG.format(count=2), DRC_REPORT) == 2


@pytest.mark.parametrize("log, report", [
    (ROUTE_LOG.format(count=0), DRC_REPORT),                                   # log and report disagree
    (ROUTE_LOG.format(count=0).replace("[INFO DRT-0198] Complete detail routing.\n", ""), ""),
    (ROUTE_LOG.format(count="none"), ""),
    (ROUTE_LOG.format(count=2), "Metal Spacing at 23.1 45.2\n" + DRC_REPORT),
    ("", ""),
])
def test_bad_route_reports_fail(log, report):
    with pytest.raises(run.ReportError):
        run.route_violations(log, report)


# SIMULATED NETLIST

NETLIST = "module divider (clk,\n    fb);\n sg13g2_buf_1 output7 (.A(net7),\n    .X(fb));\nendmodule\n"


def test_same_netlist_passes(tmp_path):
    (tmp_path / "bench.v").write_text(NETLIST)
    (tmp_path / "main.v").write_text(NETLIST)
    run.same_netlist(tmp_path / "bench.v", tmp_path / "main.v")


@pytest.mark.parametrize("other, message", [
    (NETLIST.replace("net7", "net8"), "line 3"),
    (NETLIST.replace("endmodule\n", ""), "lines"),
    (NETLIST + "\n// spare\n", "lines"),
])
def test_a_different_netlist_fails(tmp_path, other, message):
    (tmp_path / "bench.v").write_text(NETLIST)
    (tmp_path / "main.v").write_text(other)
    with pytest.raises(run.FlowError, match=message):
        run.same_netlist(tmp_path / "bench.v", tmp_path / "main.v")
    with pytest.raises(run.FlowError, match=message):
        run.same_netlist(tmp_path / "main.v", tmp_path / "bench.v")


def test_a_missing_netlist_fails(tmp_path):
    (tmp_path / "bench.v").write_text(NETLIST)
    with pytest.raises(run.FlowError, match="make gates"):
        run.same_netlist(tmp_path / "bench.v", tmp_path / "main.v")
    with pytest.raises(run.ReportError, match="missing"):
        run.same_netlist(tmp_path / "main.v", tmp_path / "bench.v")


def fake_runs(monkeypatch, tmp_path, main_text, bench_text):
    def measure(work, period=None):
        path = run.netlist_path(work)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(main_text if work == run.MAIN.resolve() else bench_text)
        return run.combine([run.parse_timing(SLOW), run.parse_timing(FAST)], 0)
    monkeypatch.setattr(run, "measure", measure)
    monkeypatch.setattr(run, "MAIN", tmp_path / "main")
    for work in ("main", "bench"):
        monkeypatch.setattr("sys.argv", ["run.py", "--work", str(tmp_path / work)])
        status = run.main()
    return status


def test_the_bench_run_passes_on_the_simulated_netlist(monkeypatch, tmp_path, capsys):
    assert fake_runs(monkeypatch, tmp_path, NETLIST, NETLIST) == 0
    assert "setup_slack_ns = 1.2974" in capsys.readouterr().out


def test_the_bench_run_fails_on_another_netlist(monkeypatch, tmp_path, capsys):
    assert fake_runs(monkeypatch, tmp_path, NETLIST, NETLIST.replace("net7", "net8")) == 1
    assert "differs from the simulated" in capsys.readouterr().err
