"""The plot generators and the datasheet's tables, on small inputs with known answers."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import lock_plot  # noqa: E402
import make_datasheet  # noqa: E402
import phase_noise_plot  # noqa: E402
import pngplot  # noqa: E402
import routed_plot  # noqa: E402
import tuning_plot  # noqa: E402

RUN = "RUN X, COMMIT 1234ABC, 2026-12-23"


# PNG writing

def test_png_round_trip_with_palette(tmp_path):
    image = pngplot.canvas(7, 5)
    image[1:3, 2:6] = (10, 20, 30)
    path = tmp_path / "small.png"
    pngplot.write_png(path, image)
    assert b"PLTE" in path.read_bytes()
    assert np.array_equal(pngplot.read_png(path), image)
    assert not (tmp_path / "small.png.part").exists()


def test_png_round_trip_without_palette(tmp_path):
    image = np.random.default_rng(7).integers(0, 256, size=(30, 30, 3), dtype=np.uint8)
    path = tmp_path / "many.png"
    pngplot.write_png(path, image)
    assert b"PLTE" not in path.read_bytes()
    assert np.array_equal(pngplot.read_png(path), image)


def test_blank_image_is_refused(tmp_path):
    with pytest.raises(pngplot.PlotError):
        pngplot.write_png(tmp_path / "blank.png", pngplot.canvas(8, 8))
    assert not (tmp_path / "blank.png").exists()


def test_text_draws_glyph_and_refuses_unknown():
    image = pngplot.canvas(20, 10)
    pngplot.text(image, 0, 0, "1")
    assert image[:7, :5].min() == 0 and image[:, 6:].min() == 255
    assert image[0, 2].tolist() == [0, 0, 0] and image[0, 0].tolist() == [255, 255, 255]
    with pytest.raises(pngplot.PlotError):
        pngplot.text(image, 0, 0, "?")


def test_axes_map_linear_and_log():
    axes = pngplot.Axes(pngplot.canvas(200, 200), (10, 20, 110, 120), (0, 10), (1, 100), y_log=True)
    assert axes.x(5) == pytest.approx(60)
    assert axes.y(10) == pytest.approx(70)
    assert axes.y(100) == pytest.approx(20) and axes.y(1) == pytest.approx(120)
    with pytest.raises(pngplot.PlotError):
        pngplot.Axes(pngplot.canvas(10, 10), (0, 0, 9, 9), (0, 1), (0, 1), y_log=True)


def test_series_needs_two_points():
    axes = pngplot.Axes(pngplot.canvas(50, 50), (5, 5, 45, 45), (0, 1), (0, 1))
    with pytest.raises(pngplot.PlotError):
        axes.plot([0.5, np.nan], [0.5, 0.5], (0, 0, 0))


# tuning curves

def dco_fit(corner, scale=1.0):
    bands = {str(b): [scale * (225 + 14 * b), scale * (259 + 14 * b)] for b in range(32)}
    sweep = {"sweep0": [{"label": [0, legs], "period": scale * (225 + 0.25 * legs)} for legs in (0, 1, 2)],
             "sweep1": [{"label": [0, 2], "period": 999.0}, {"label": [0, 120], "period": scale * 259},
                        {"label": "repeat", "period": 1.0}]}
    return {"corner": corner, "band_periods_ps": bands, "sweep": sweep}


def test_band_ends_in_order():
    low, high = tuning_plot.band_ends(dco_fit("tt"))
    assert low[0] == 225 and high[31] == 259 + 14 * 31 and len(low) == 32


def test_band_ends_missing_band_fails():
    fit = dco_fit("tt")
    del fit["band_periods_ps"]["17"]
    with pytest.raises(pngplot.PlotError):
        tuning_plot.band_ends(fit)


def test_fine_curve_keeps_first_run_and_skips_repeat():
    legs, periods = tuning_plot.fine_curve(dco_fit("tt"))
    assert legs.tolist() == [0, 1, 2, 120]
    assert periods.tolist() == [225, 225.25, 225.5, 259]


def test_fine_curve_leaves_out_other_bands():
    fit = dco_fit("tt")
    fit["sweep"]["sweep0"][1]["label"] = [3, 1]
    legs, periods = tuning_plot.fine_curve(fit)
    assert legs.tolist() == [0, 2, 120]
    assert periods.tolist() == [225, 225.5, 259]


def test_fine_curve_refuses_a_garbled_label():
    fit = dco_fit("tt")
    fit["sweep"]["sweep0"][1]["label"] = "three"
    with pytest.raises(pngplot.PlotError):
        tuning_plot.fine_curve(fit)


def write_fits(folder, corners):
    for corner, scale in corners.items():
        path = folder / "spec" / "dco" / corner
        path.mkdir(parents=True)
        (path / "dco_fit.json").write_text(json.dumps(dco_fit(corner, scale)))


def test_tuning_plot_draws_each_corner(tmp_path):
    write_fits(tmp_path, {"tt": 1.0, "ss": 1.2, "ff": 0.85})
    out = tmp_path / "tuning.png"
    assert tuning_plot.main([str(tmp_path), str(out), "--run", RUN]) == 0
    pixels = pngplot.read_png(out).reshape(-1, 3).tolist()
    for colour in tuning_plot.CORNERS.values():
        assert list(colour) in pixels


def test_tuning_plot_fails_on_missing_and_garbled(tmp_path):
    write_fits(tmp_path, {"tt": 1.0, "ss": 1.2})
    out = tmp_path / "tuning.png"
    assert tuning_plot.main([str(tmp_path), str(out), "--run", RUN]) == 1
    (tmp_path / "spec" / "dco" / "ff").mkdir()
    (tmp_path / "spec" / "dco" / "ff" / "dco_fit.json").write_text("{\"corner\": \"ff\", ")
    assert tuning_plot.main([str(tmp_path), str(out), "--run", RUN]) == 1
    assert not out.exists()


def test_tuning_plot_refuses_wrong_corner(tmp_path):
    write_fits(tmp_path, {"tt": 1.0})
    (tmp_path / "spec" / "dco" / "tt" / "dco_fit.json").write_text(json.dumps(dco_fit("ss")))
    with pytest.raises(pngplot.PlotError):
        tuning_plot.load(tmp_path, ["tt"])


# phase noise

def noise_record():
    offsets = [1e5, 1e6, 1e7, 1e8]
    levels = [-70, -90, -110, -130]
    closed = {"offset_hz": offsets, "dbc_hz": levels}
    return {"corner": "tt",
            "open_loop": {"offset_hz": offsets, "dco_thermal_dbc_hz": levels, "dco_flicker_dbc_hz": levels,
                          "ldo_dbc_hz": levels, "reference_dbc_hz": levels},
            "closed_loop": {"limit_cycle": closed, "all": closed}}


def test_phase_noise_plot_writes_and_refuses_missing_source(tmp_path):
    source = tmp_path / "phase_noise.json"
    source.write_text(json.dumps(noise_record()))
    out = tmp_path / "noise.png"
    assert phase_noise_plot.main([str(source), str(out), "--run", RUN]) == 0
    assert out.stat().st_size > 1000

    record = noise_record()
    del record["open_loop"]["ldo_dbc_hz"]
    source.write_text(json.dumps(record))
    out.unlink()
    assert phase_noise_plot.main([str(source), str(out), "--run", RUN]) == 1
    assert not out.exists()


def test_phase_noise_spectrum_lengths_must_agree():
    record = noise_record()
    record["closed_loop"]["all"]["dbc_hz"] = [-100]
    with pytest.raises(pngplot.PlotError):
        phase_noise_plot.spectra(record)


# lock transient

def trace_line(time, state, lock=0):
    return f"trace {time} {state} 7 50 333.2 -2.5 {lock} 1"


def test_parse_trace_and_phases():
    states = [1, 3, 4, 5, 6, 8, 8, 9, 10, 10]
    log = "\n".join(trace_line(4000.0 * k, state, int(state == 10)) for k, state in enumerate(states))
    trace = lock_plot.parse_trace(log + "\nfigure check_failures 0\ndone\n")
    assert trace["state"].tolist() == states
    assert trace["period_ps"][0] == pytest.approx(333.2) and trace["error_ps"][0] == pytest.approx(-2.5)
    spans = lock_plot.phase_spans(trace)
    assert [span[2] for span in spans] == [lock_plot.OTHER] + [colour for _, _, colour in lock_plot.PHASES]
    assert spans[1][:2] == (4000.0, 12000.0) and spans[-1][:2] == (32000.0, 40000.0)


def test_parse_trace_refuses_garbled_short_and_failed():
    good = [trace_line(4000.0 * k, 9) for k in range(12)]
    with pytest.raises(pngplot.PlotError):
        lock_plot.parse_trace("\n".join(good[:5]))
    with pytest.raises(pngplot.PlotError):
        lock_plot.parse_trace("\n".join(good + ["trace 1.0 9 7 50 x -2.5 0 1"]))
    with pytest.raises(pngplot.PlotError):
        lock_plot.parse_trace("\n".join(good + ["trace 1.0 9 7"]))
    with pytest.raises(pngplot.PlotError):
        lock_plot.parse_trace("\n".join(good + ["figure check_failures 2"]))


def test_printed_figures(tmp_path):
    (tmp_path / "command.log").write_text("fit_t0_ps = 225.089\n# note = 3\nlocked = 1\nbad = x\n")
    assert lock_plot.printed(tmp_path) == {"fit_t0_ps": 225.089, "locked": 1.0}
    with pytest.raises(pngplot.PlotError):
        lock_plot.printed(tmp_path / "nothing")


def test_lock_inputs_missing(tmp_path):
    with pytest.raises(pngplot.PlotError):
        lock_plot.model_parameters(tmp_path, "tt")
    with pytest.raises(pngplot.PlotError):
        lock_plot.settling(tmp_path)


# routed logic

def small_gds(path, layers):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for k, number in enumerate(layers):
        top.shapes(layout.layer(number, 0)).insert(db.Box(k * 1000, 0, k * 1000 + 800, 5000))
    layout.write(str(path))


def test_routed_plot_draws_metal(tmp_path):
    gds = tmp_path / "small.gds"
    small_gds(gds, [number for _, number, _ in routed_plot.LAYERS])
    image, extent = routed_plot.render(gds, size=64)
    assert image.shape == (64, 64, 3)
    assert extent[0] == pytest.approx(len(routed_plot.LAYERS) - 0.2) and extent[1] == pytest.approx(5.0)
    out = tmp_path / "routed.png"
    routed_plot.plot(image, extent, out, RUN)
    assert list(routed_plot.LAYERS[2][2]) in pngplot.read_png(out).reshape(-1, 3).tolist()


def test_routed_plot_refuses_missing_layer_and_file(tmp_path):
    gds = tmp_path / "small.gds"
    small_gds(gds, [235, 19, 20])
    with pytest.raises(pngplot.PlotError):
        routed_plot.render(gds, size=32)
    out = tmp_path / "routed.png"
    assert routed_plot.main([str(tmp_path / "none.gds"), str(out), "--run", RUN]) == 1
    assert not out.exists()


# datasheet tables

def test_margin_signs_and_sides():
    assert make_datasheet.margin({"name": "a", "max": 5}, 3.5) == pytest.approx(1.5)
    assert make_datasheet.margin({"name": "a", "max": 5}, 7) == pytest.approx(-2)
    assert make_datasheet.margin({"name": "a", "min": 25}, 30) == pytest.approx(5)
    assert make_datasheet.margin({"name": "a", "min": -15, "max": 15}, -12) == pytest.approx(3)
    with pytest.raises(make_datasheet.SheetError):
        make_datasheet.margin({"name": "a"}, 1)


def test_worst_margin_in_both_orders():
    row = {"name": "a", "max": 10, "unit": "ps"}
    assert make_datasheet.worst_margin(row, {"tt": 2.0, "ss": 7.0, "ff": None}) == (3.0, "ss")
    assert make_datasheet.worst_margin(row, {"tt": 7.0, "ss": 2.0, "ff": None}) == (3.0, "tt")
    assert make_datasheet.margin_text(row, {"tt": 12.0, "ss": 2.0}) == "-2 ps (tt), not met"
    assert make_datasheet.margin_text(row, {"tt": None}) == "not measured"


def test_capacitor_values_and_sums():
    parameters = {"cscale": 1.0, "cwire": 0.15e-15}
    assert make_datasheet.value_of("{40p*cscale}", parameters) == pytest.approx(40e-12)
    assert make_datasheet.value_of("3n", parameters) == pytest.approx(3e-9)
    assert make_datasheet.value_of("{2*cwire}", parameters) == pytest.approx(0.3e-15)
    with pytest.raises(make_datasheet.SheetError):
        make_datasheet.value_of("{40p+cscale}", parameters)
    netlist = """.subckt one a b
Cfilter a 0 {40p*cscale}
Cw_a a 0 {cwire}
Cw_b b 0
+ {cwire}
N1 a b 0 0 nmos_lvt l=20n nfin=1
.ends
.subckt two a
Cout a 0 {3n*cscale}
.ends
"""
    found = make_datasheet.capacitors(netlist, parameters)
    assert found["one"] == pytest.approx((40e-12, 0.3e-15, 2))
    assert found["two"] == pytest.approx((3e-9, 0.0, 0))
    with pytest.raises(make_datasheet.SheetError):
        make_datasheet.capacitors(".subckt bad a\nCx a 0\n.ends\n", parameters)


def test_pending_entries_and_garbled_line(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# Open items\n\n# Rows not met\namadco:spec:ldo_cout   3 nF reads 3,600 pF at ss\n"
                    "# Risks\nhalt_long   no long halt case\n")
    items = make_datasheet.pending_items(path)
    assert items == [("Rows not met", "amadco:spec:ldo_cout", "3 nF reads 3,600 pF at ss"),
                     ("Risks", "halt_long", "no long halt case")]
    assert "- `ldo_cout`: 3 nF reads 3,600 pF at ss" in make_datasheet.pending_text(items)
    path.write_text("# Risks\nhalt_long\n")
    with pytest.raises(make_datasheet.SheetError):
        make_datasheet.pending_items(path)


PORTS = """| Port | Direction | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | reference |
| reg_addr, lock | in, out | 5, 1 | port |
| vdd, vss | supply | | rail |
| vref | in | | reference voltage |

| Address | Name | Read | Write |
|---|---|---|---|
| 0x00 | STATUS | state | |
| 0x11 | SET_BAND | band | band |
"""
MODEL = """module m (
  input  logic        ref_clk,
  input  logic [4:0]  reg_addr,
  output logic        lock
);"""
REGS = "localparam logic [4:0] STATUS = 5'h00;\nlocalparam logic [4:0] SET_BAND = 5'h11;\n"


def test_ports_and_registers_checked():
    make_datasheet.check_ports(PORTS, MODEL, REGS)
    with pytest.raises(make_datasheet.SheetError):
        make_datasheet.check_ports(PORTS, MODEL.replace("lock", "locked"), REGS)
    with pytest.raises(make_datasheet.SheetError):
        make_datasheet.check_ports(PORTS, MODEL, REGS.replace("5'h11", "5'h12"))


def test_results_blank_where_a_row_does_not_apply():
    spec = [{"name": "lock_typical", "figure": "loop.locked", "min": 1, "corners": ["tt"]},
            {"name": "static_phase_error", "figure": "loop.static_phase_error_ps", "min": -15, "max": 15, "unit": "ps"}]
    table = {"lock_typical": {"tt": 1.0, "ss": 0.0}, "static_phase_error": {"tt": -0.3, "ss": -2.4, "ff": 16.0}}
    labels = {"lock_typical": {"tt": "I", "ss": "I"}, "static_phase_error": {"tt": "J", "ss": "J", "ff": "J"}}
    lines = make_datasheet.sheet_results(table, labels, spec).splitlines()
    assert lines[2].startswith("| lock_typical |  | ≥ 1 | 1 |  |  | +0 (tt) |")
    assert "| -0.3 | -2.4 | 16 | -1 ps (ff), not met |" in lines[3]


def test_block_table_counts_leaves_from_run_and_parents_from_spice(tmp_path):
    run, spice = tmp_path / "run", tmp_path / "spice"
    (run / "netlists").mkdir(parents=True)
    spice.mkdir()
    (run / "netlists" / "leaf.schematic.spice").write_text(
        ".subckt leaf a\nN1 a a 0 0 nmos_lvt l=20n nfin=1\nN2 a a 0 0 nmos_lvt l=20n nfin=1\n.ends\n")
    (spice / "leaf.sp").write_text(".subckt leaf a\nN1 a a 0 0 nmos_lvt l=20n nfin=1\nCw a 0 {cwire}\n.ends\n")
    (spice / "top.sp").write_text(".subckt top a\nX1 a leaf\nX2 a leaf\nNt a a 0 0 nmos_lvt l=20n nfin=1\n"
                                  "Cbig a 0 {2p*cscale}\n.ends\n")
    lines = make_datasheet.block_table(run, spice, 0.15e-15).splitlines()
    assert lines[2] == "| leaf | 2 | 0 pF | 1 net, 0.15 fF |  |"
    assert lines[3] == "| top (parent) | 5 | 2 pF | 0 nets, 0 fF | 2 pF, 2 nets, 0.3 fF |"
    with pytest.raises(make_datasheet.SheetError):
        make_datasheet.block_table(tmp_path / "none", spice, 0.15e-15)
