# Model sweep over every sub-band
import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from dawnotch import bands, blocks, iip3, model, tb

ROOT = Path(__file__).resolve().parents[1]
WORKERS = 4
RESPONSE_SPAN_HZ = 100e6
RESPONSE_STEP_HZ = 0.5e6
RESPONSE_LOS = {"600": 0.6e9, "1000": 1.0e9}
ENDS = ("low_end", "high_end")

# limits that the sweep reports misses against
BW_HZ = (10e6, 25e6)
LOSS_DB = 6.5
DROP_DB = 3.0
WINDOW_HZ = model.WINDOW_HZ


class SweepError(RuntimeError):
    pass


def progress(message):
    print(f"model-sweep: {message}", file=sys.stderr, flush=True)


# Corners and their model headers

def corners(root):
    """Corner tables of the limits and the model header of each, as signoff writes them."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set")
    options = iip3.spice_options(Path(root)/iip3.CONFIGURATION)
    return {corner["name"]: (corner, iip3.corner_header(corner, options, pdk_root))
            for corner in iip3.read_corners(Path(root)/iip3.LIMITS)}


def environment(root, corner, header):
    netlist = Path(root)/iip3.NETLIST
    if not netlist.is_file():
        raise SweepError(f"{netlist} is missing; run make core-netlist first")
    given = tb.netlist_names(netlist)
    includes = (netlist.resolve(), *tb.project_includes(Path(root)/"spice", given), tb.stimulus_file(root))
    return blocks.Environment(header=header, includes=includes, switch=blocks.switch_device(root),
                              storage=blocks.storage_node(netlist), corner=corner["name"], vdd=float(corner["vdd"]))


# Plan

def plan(root):
    """A setting at both ends of every sub-band, sharing the gate run at the sub-band's centre."""
    table = bands.load(Path(root)/"design"/"bands.toml")
    settings, clocks = [], {}
    for range_name, codes in table.items():
        lp = tb.choose_lp(root, range_name, None)
        for code, band in sorted(codes.items()):
            centre = blocks.Setting(f"{range_name}_{code}", (band["lo_min_hz"] + band["lo_max_hz"])/2, range_name,
                                    code, lp)
            for end, lo in zip(ENDS, (band["lo_min_hz"], band["lo_max_hz"])):
                setting = blocks.Setting(f"{range_name}_{code}_{end}", lo, range_name, code, lp)
                settings.append(setting)
                clocks[setting.name] = centre
    for name, lo in RESPONSE_LOS.items():
        range_name = "lo" if lo < 0.8e9 else "hi"
        code = bands.code_for(range_name, lo, Path(root)/"design"/"bands.toml")
        setting = blocks.Setting(name, lo, range_name, code, tb.choose_lp(root, range_name, None))
        settings.append(setting)
        clocks[name] = blocks.Setting(f"{range_name}_{code}", (table[range_name][code]["lo_min_hz"]
                                                              + table[range_name][code]["lo_max_hz"])/2,
                                      range_name, code, setting.lp_h)
    return settings, clocks


# Figures of one network

def sub_band_figures(path):
    net = model.load(path)
    band = model.channel(net)
    deep_hz, rejection = model.rejection(net)
    return {"lo_hz": net.lo_hz, "il_db": model.loss_at_lo(net), "bw_mhz": band["bw_hz"]/1e6,
            "edge_low_mhz": (band["low_hz"] - net.lo_hz)/1e6, "edge_high_mhz": (band["high_hz"] - net.lo_hz)/1e6,
            "channel_loss_db": band["loss_db"], "channel_drop_db": band["drop_db"],
            "deepest_mhz": (deep_hz - net.lo_hz)/1e6, "rejection_db": rejection}


def response(path):
    net = model.load(path)
    offsets = np.arange(-RESPONSE_SPAN_HZ, RESPONSE_SPAN_HZ + 1, RESPONSE_STEP_HZ) + RESPONSE_STEP_HZ/2
    return (offsets/1e6).tolist(), model.gain_db(net, net.lo_hz + offsets).tolist()


def misses(name, figures):
    found = []
    if not BW_HZ[0]/1e6 <= figures["bw_mhz"] <= BW_HZ[1]/1e6:
        found.append(f"bandwidth {figures['bw_mhz']:.1f} MHz")
    if figures["il_db"] > LOSS_DB:
        found.append(f"loss at the LO {figures['il_db']:.2f} dB")
    if figures["channel_loss_db"] > LOSS_DB or figures["channel_drop_db"] > DROP_DB:
        found.append(f"LO +- 5 MHz {figures['channel_loss_db']:.2f} dB loss, {figures['channel_drop_db']:.2f} dB below the peak")
    if not WINDOW_HZ[0]/1e6 + model.STEP_HZ/1e6 <= figures["deepest_mhz"] <= WINDOW_HZ[1]/1e6 - model.STEP_HZ/1e6:
        found.append(f"deepest point at the window's edge ({figures['deepest_mhz']:+.1f} MHz)")
    return found


# Sweep of one corner

def sweep_corner(root, corner, header, base):
    folder = base/corner["name"]
    env = environment(root, corner, header)
    settings, clocks = plan(root)
    progress(f"{corner['name']}: block simulations of {len(settings)} settings, "
             f"{len({clock.name for clock in clocks.values()})} gate runs")
    found, cpu = blocks.measure(root, env, folder, settings, clocks, parallel=WORKERS)
    progress(f"{corner['name']}: block simulations took {cpu:.0f} CPU s; solving the model")
    paths = {name: folder/f"parameters_{name}.toml" for name in found}
    sub_bands = [setting.name for setting in settings if setting.name not in RESPONSE_LOS]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        figures = dict(zip(sub_bands, pool.map(sub_band_figures, [paths[name] for name in sub_bands])))
        responses = dict(zip(RESPONSE_LOS, pool.map(response, [paths[name] for name in RESPONSE_LOS])))
    return figures, responses, cpu


# Records

def write_record(root, results, cpu, made_at):
    lines = ["# Model sweep over every sub-band", "",
             f"Generated by `make model-sweep` at commit {made_at}: the harmonic-transfer model with its parameters "
             "from block simulations at each corner (extracted core, coupling schematic), at both ends of every "
             f"sub-band of both ranges. Block simulations took {sum(cpu.values())/60:.0f} CPU minutes.", ""]
    toml = ["# Generated by make model-sweep (python3 -m dawnotch.model_sweep)", ""]
    for corner, (figures, _, _) in results.items():
        lines += [f"## {corner}", "",
                  "| setting | LO (MHz) | loss at the LO (dB) | 3-dB band (MHz from the LO) | LO +- 5 MHz loss (dB) | "
                  "deepest point (MHz) | rejection (dB) | misses |",
                  "|---|---|---|---|---|---|---|---|"]
        for name, value in figures.items():
            found = misses(name, value)
            lines.append(f"| {name.replace('_', ' ')} | {value['lo_hz']/1e6:.1f} | {value['il_db']:.2f} | "
                         f"{value['edge_low_mhz']:+.1f} to {value['edge_high_mhz']:+.1f} | {value['channel_loss_db']:.2f} | "
                         f"{value['deepest_mhz']:+.1f} | {value['rejection_db']:.1f} | {', '.join(found) or 'none'} |")
            toml += [f"[{corner}.{name}]", *(f"{key} = {number:.6g}" for key, number in value.items()), ""]
        count = sum(1 for name, value in figures.items() if misses(name, value))
        lines += ["", f"{count} of {len(figures)} settings miss a limit at {corner}.", ""]
    lines += ["The limits are those of bw_1000 and il_1000, the channel rule (LO - 5 to LO + 5 MHz with 6.5 dB of loss "
              "or less and within 3 dB of the peak) and the window of the deepest point; the plots doc/response-600.png, "
              "doc/response-1000.png and doc/notch-map.png come from the same run.", ""]
    (Path(root)/"runs"/"model-sweep.md").write_text("\n".join(lines))
    (Path(root)/"runs"/"model-sweep.toml").write_text("\n".join(toml))


def write_plots(root, results):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    for name, lo in RESPONSE_LOS.items():
        figure, axes = pyplot.subplots(figsize=(4.8, 3.2), dpi=100)
        for corner, (_, responses, _) in results.items():
            offsets, gains = responses[name]
            axes.plot(offsets, gains, label=corner, linewidth=1)
        axes.set_xlabel("offset from the LO (MHz)")
        axes.set_ylabel("S21 (dB)")
        axes.set_title(f"Model response at a {lo/1e9:.1f} GHz LO", fontsize=10)
        axes.set_ylim(-45, 0)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
        figure.tight_layout()
        figure.savefig(Path(root)/"doc"/f"response-{name}.png")
        pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(4.8, 3.2), dpi=100)
    for corner, (figures, _, _) in results.items():
        points = sorted((value["lo_hz"]/1e9, value["deepest_mhz"]) for value in figures.values())
        axes.plot(*zip(*points), ".", markersize=3, label=corner)
    axes.axhspan(WINDOW_HZ[0]/1e6, WINDOW_HZ[1]/1e6, color="0.9")
    axes.set_xlabel("LO (GHz)")
    axes.set_ylabel("deepest point (MHz above the LO)")
    axes.set_title("Notch over every sub-band (model)", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(Path(root)/"doc"/"notch-map.png")
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make model-sweep", description="Model responses over every sub-band")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the limits)")
    parser.add_argument("--root", default=str(ROOT))
    arguments = parser.parse_args(argv)
    root = Path(arguments.root).resolve()
    try:
        made_at = iip3.commit(root)
        table = corners(root)
        chosen = arguments.corner or list(table)
        unknown = [name for name in chosen if name not in table]
        if unknown:
            raise SweepError(f"unknown corner {', '.join(unknown)}")
        base = root/"build"/"model-sweep"
        results, cpu = {}, {}
        for name in chosen:
            figures, responses, cpu[name] = sweep_corner(root, *table[name], base)
            results[name] = (figures, responses, cpu[name])
        write_record(root, results, cpu, made_at)
        write_plots(root, results)
    except (SweepError, blocks.BlockError, model.ModelError, tb.BenchError, bands.BandError) as error:
        print(f"model-sweep: {error}", file=sys.stderr)
        return 1
    progress("wrote runs/model-sweep.md, runs/model-sweep.toml and the plots in doc/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
