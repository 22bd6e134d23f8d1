"""ledgm bench: a build folder characterised over corners and mismatch through signoff sim."""

import json
import math
import statistics
from pathlib import Path

from . import benches, sim, sizing, tables
from .tables import publish

# offset of a sample that stayed far from its input, as the plan names a latched sample
FAR_MV = 100.0
# input levels of the rout bench and the pairs that work there (the plan's operating regions)
PAIRS_AT = {"low": ("p",), "mid": ("n", "p"), "high": ("n",)}


class CharacteriseError(Exception):
    pass


def figures_of(deck):
    """The figures a deck prints, in the order of its print lines."""
    deck = Path(deck)
    if not deck.is_file():
        raise CharacteriseError(f"{deck}: no such deck (run ledgm size first)")
    found = []
    for figure in benches.PRINTED.findall(deck.read_text()):
        if figure not in found:
            found.append(figure)
    return found


def spread(values):
    """n, mean, sigma (n - 1), |mean| + 3 sigma of one figure over the samples."""
    if len(values) < 2:
        raise CharacteriseError(f"{len(values)} samples; a sigma needs two or more")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {"n": len(values), "mean": mean, "sigma": sigma, "abs_mean_3sigma": abs(mean) + 3 * sigma}


def _where(corner, vdd):
    return f"{corner}, {vdd:g} V"


def summarise(spec, bench, deck, corner_names=None):
    """Every run of one bench: {where: {figure: values}}, and for a sampled bench the statistics and the
    samples whose figure lies more than FAR_MV from zero."""
    figures = figures_of(deck)
    grouped = {}
    for (corner, vdd, sample), run in sorted(sim.runs(spec, bench, corner_names).items(),
                                              key=lambda item: (item[0][0], item[0][1], item[0][2] or 0)):
        printed = sim.printed(run / "run.log", figures)
        empty = [figure for figure, values in printed.items() if not values]
        if empty:
            raise CharacteriseError(f"{run}/run.log prints no {', '.join(empty)}")
        entry = grouped.setdefault(_where(corner, vdd), {"corner": corner, "vdd": vdd, "samples": {}, "values": {}})
        if sample is None:
            entry["values"] = printed
        else:
            for figure, values in printed.items():
                if len(values) != 1:
                    raise CharacteriseError(f"{run}/run.log prints {figure} {len(values)} times, not once")
            entry["samples"][sample] = {figure: values[0] for figure, values in printed.items()}
    for entry in grouped.values():
        if not entry["samples"]:
            continue
        samples = entry["samples"]
        entry["statistics"] = {figure: spread([samples[number][figure] for number in sorted(samples)])
                               for figure in figures}
        entry["far"] = {figure: sorted(number for number in samples if abs(samples[number][figure]) > FAR_MV)
                        for figure in figures if figure.endswith("_mv")}
    return grouped


def paper_estimate(sizes, lookups, code):
    """The paper's 1/gm + R_GD of one device of each pair, in Ohm: gm at half the quiescent tail from the
    corner's table, R_GD the bank's resistors at their typical value (switches left out)."""
    point = sizes["point"]
    unit = sizes["figures"]["r_unit_tt_ohm"]
    bank = (point["r0_units"] + code) * unit
    found = {}
    for kind, key in (("n", "pair_n"), ("p", "pair_p")):
        width, length = point[key]
        gm, _ = sizing._pair_device(lookups[kind], width, length, point["i_tail"] * 0.5e-6, 1.0, 1.0)
        found[kind] = 1 / gm + bank
    return found


def rout_table(entry, estimates):
    """Rows of code, then for each level the measured impedance at dc and at the load's frequency, and the
    paper's estimate of the pairs that work there."""
    dc, load = entry["values"]["rout_dc_ohm"], entry["values"]["rout_ohm"]
    codes = len(estimates)
    if len(dc) != 3 * codes or len(load) != 3 * codes:
        raise CharacteriseError(f"rout at {_where(entry['corner'], entry['vdd'])}: {len(dc)} and {len(load)} "
                                f"values, the deck gives {3 * codes} of each")
    rows = []
    for code in range(codes):
        row = {"code": code}
        for index, level in enumerate(PAIRS_AT):
            pairs = [estimates[code][kind] for kind in PAIRS_AT[level]]
            row[level] = {"dc_ohm": dc[index * codes + code], "load_ohm": load[index * codes + code],
                          "paper_ohm": 1 / sum(1 / value for value in pairs)}
        rows.append(row)
    return rows


def characterise(build, bench_names, corner_names=None, vdd=None, samples=None, seed=None, schematic=False,
                 tables_folder="build/gmid", cells=None, out=None):
    build = Path(build)
    cells = Path(cells) if cells else build
    name, netlist = sim.design(build)
    config = sim.config_of(name)
    sim.check_cells(config, netlist, cells)
    limits = Path("signoff") / f"{name}.limits.toml"
    chosen = sim.pick_corners(corner_names, limits) if corner_names else None
    decks = {bench: build / f"{bench}.sp" for bench in bench_names}
    for deck in decks.values():
        figures_of(deck)
    sizes = json.loads((build / "sizes.json").read_text())
    out = Path(out) if out else build / "bench"
    spec = sim.run(config, bench_names, out / "sim", build=build, cells=cells, corner_names=chosen, vdd=vdd,
                   samples=samples,
                   seed=seed, schematic=schematic)
    record = {"design": name, "netlist": str(netlist), "corners": chosen, "vdd": vdd, "samples": samples,
              "seed": seed, "note": "written by ledgm bench from signoff sim runs", "benches": {}}
    for bench, deck in decks.items():
        grouped = summarise(spec, bench, deck, chosen)
        if bench == "rout":
            for entry in grouped.values():
                try:
                    lookups = sizing._lookups(tables_folder, entry["corner"])
                    estimates = [paper_estimate(sizes, lookups, code) for code in range(2 ** benches.BITS)]
                except (tables.TablesError, KeyError, TypeError) as error:
                    raise CharacteriseError(f"the paper's estimate at {entry['corner']}: {error}") from None
                entry["rout"] = rout_table(entry, estimates)
        record["benches"][bench] = grouped
    publish(out / "characterisation.json", lambda path: path.write_text(json.dumps(record, indent=1) + "\n"))
    text = report(record)
    publish(out / "characterisation.md", lambda path: path.write_text(text))
    return record, text


def _number(value):
    return f"{value:.4g}" if math.isfinite(value) else str(value)


def report(record):
    """The record as markdown tables."""
    asked = [f"benches {', '.join(record['benches'])}",
             f"corners {', '.join(record['corners']) if record['corners'] else 'of each row'}",
             f"supplies {', '.join(f'{value:g} V' for value in record['vdd']) if record['vdd'] else 'of each row'}",
             f"{record['samples']} samples" if record['samples'] is not None else "the rows' samples",
             f"seed {record['seed']}" if record['seed'] is not None else "signoff's seeds"]
    lines = [f"# Characterisation of {record['design']}", "",
             f"Written by ledgm bench from signoff sim runs of {record['netlist']}: {'; '.join(asked)}.", ""]
    for bench, grouped in record["benches"].items():
        lines += [f"## {bench}", ""]
        sampled = any(entry["samples"] for entry in grouped.values())
        if sampled:
            lines += ["| corner | figure | n | mean | sigma | abs(mean) + 3 sigma | samples past "
                      f"{FAR_MV:g} mV |", "|---|---|---|---|---|---|---|"]
            for where, entry in grouped.items():
                for figure, stats in entry["statistics"].items():
                    far = ", ".join(str(number) for number in entry["far"].get(figure, [])) or "none"
                    lines.append(f"| {where} | {figure} | {stats['n']} | {_number(stats['mean'])} | "
                                 f"{_number(stats['sigma'])} | {_number(stats['abs_mean_3sigma'])} | {far} |")
            lines.append("")
        elif bench == "rout":
            for where, entry in grouped.items():
                lines += [f"{where}: closed-loop output impedance (Ohm) at dc and at the load's frequency, "
                          f"beside the paper's 1/gm + R_GD (kOhm) of the pairs that work at each level", "",
                          "| code | " + " | ".join(f"{level} dc | {level} load | {level} 1/gm + R_GD"
                                                   for level in PAIRS_AT) + " |",
                          "|---" * (1 + 3 * len(PAIRS_AT)) + "|"]
                for row in entry["rout"]:
                    lines.append(f"| {row['code']} | " + " | ".join(
                        f"{_number(row[level]['dc_ohm'])} | {_number(row[level]['load_ohm'])} | "
                        f"{_number(row[level]['paper_ohm'] / 1e3)}" for level in PAIRS_AT) + " |")
                lines.append("")
        else:
            lines += ["| corner | figure | values | least | greatest |", "|---|---|---|---|---|"]
            for where, entry in grouped.items():
                for figure, values in entry["values"].items():
                    lines.append(f"| {where} | {figure} | {len(values)} | {_number(min(values))} | "
                                 f"{_number(max(values))} |")
            lines.append("")
    return "\n".join(lines)
