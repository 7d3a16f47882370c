#!/usr/bin/env python3
"""velt INL over all codes on the model, 200 seeds of unit mismatch"""

import csv
import math
import os
import pathlib
import re
import sys

import numpy as np

import fit
import inl

SEEDS = range(1, 201)


def kit_card():
    """smm_rsh, smm_w, smm_l and the head resistance of the kit's rppd mismatch card."""
    path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / \
        "ngspice" / "models" / "resistors_mod_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise fit.FitError(f"{path}: {error.strerror}")
    match = re.search(r"^\.subckt rppd .*?^\.ends rppd", text, re.M | re.S)
    if not match:
        raise fit.FitError(f"{path}: no rppd subcircuit")
    card = match.group(0)
    values = {}
    for name in ("smm_rsh", "smm_w", "smm_l", "rzspec"):
        found = re.search(rf"\b{name}=([0-9.eE+-]+)", card)
        if not found:
            raise fit.FitError(f"{path}: rppd has no {name}")
        values[name] = float(found.group(1))
    found = re.search(r"\bweff=w\+([0-9.eE+-]+)", card)
    if not found:
        raise fit.FitError(f"{path}: rppd has no weff")
    values["dw"] = float(found.group(1))
    return values


def unit_size(path):
    """W and L in um of a string's rppd units, one size for every unit."""
    sizes = set(re.findall(r"\brppd w=([0-9.]+)u l=([0-9.]+)u", (fit.ROOT / path).read_text()))
    if len(sizes) != 1:
        raise fit.FitError(f"{path}: expected one rppd unit size, found {sorted(sizes)}")
    w, l = sizes.pop()
    return float(w), float(l)


def unit_sigma(card, w, l, ohms):
    """sigma(dR/R) of one unit: the card's sheet, width and length terms on the body share.

    r3_cmc draws rsh (smm_rsh % um over sqrt(W L)), W (smm_w over sqrt(L)) and L (smm_l over
    sqrt(W)), W and L in um; the heads (rzspec/W each) do not vary.
    """
    weff = w + card["dw"] * 1e6
    sheet = card["smm_rsh"] / 100 / math.sqrt(weff * l)
    width = card["smm_w"] / math.sqrt(l) / weff
    length = card["smm_l"] / math.sqrt(weff) / l
    heads = 2 * card["rzspec"] / (w * 1e-6)
    return (1 - heads / ohms) * math.sqrt(sheet ** 2 + width ** 2 + length ** 2)


def main():
    try:
        folder, header, netlist = fit.environment()
        params, path = fit.block_runs(folder, header, netlist)
        fit.write_parameters(folder, params)

        # unit sigma from the kit's card, against this sample's spread
        card = kit_card()
        r1 = np.array([params[f"r1_{k}"] for k in range(fit.UNITS1)])
        r2 = np.array([params[f"r2_{k}"] for k in range(fit.UNITS2)])
        sigma1 = unit_sigma(card, *unit_size("spice/gstring.spice"), r1.mean())
        sigma2 = unit_sigma(card, *unit_size("spice/cstring.spice"), r2.mean())
        for name, units, sigma in (("R1", r1, sigma1), ("R2", r2, sigma2)):
            spread = units.std(ddof=1) / units.mean()
            band = spread / math.sqrt(2 * (len(units) - 1))
            fit.say(f"{name} unit sigma: model {100 * sigma:.4f} % (kit card); this sample's "
                    f"{len(units)} units {100 * spread:.4f} % +- {100 * band:.4f} %")
        fit.say("residues: each seed keeps this sample's eps_t and eps_b, which carry its mirror "
                "draw; mean eps_t - eps_b "
                f"{100 * np.mean(path['eps_t'] - path['eps_b']):.4f} %")

        # cards: this sample's units, units at their means, and one card a seed
        nominal = dict(params)
        nominal.update({f"r1_{k}": float(r1.mean()) for k in range(fit.UNITS1)})
        nominal.update({f"r2_{k}": float(r2.mean()) for k in range(fit.UNITS2)})
        cards = [fit.model_card("velt_sample", params), fit.model_card("velt_nominal", nominal)]
        for seed in SEEDS:
            draw = np.random.default_rng(seed)
            units1 = r1.mean() * (1 + sigma1 * draw.standard_normal(fit.UNITS1))
            units2 = r2.mean() * (1 + sigma2 * draw.standard_normal(fit.UNITS2))
            seeded = dict(nominal)
            seeded.update({f"r1_{k}": float(units1[k]) for k in range(fit.UNITS1)})
            seeded.update({f"r2_{k}": float(units2[k]) for k in range(fit.UNITS2)})
            cards.append(fit.model_card(f"velt_seed{seed}", seeded))
        fit.say(f"model: codes 0..1023, {len(cards)} instances")
        _, volts = fit.model_deck(folder, "model_inl", cards)

        sample_inl, _ = inl.inl_dnl(volts[0])
        rows, worst = inl.statistics(volts[1], {seed: volts[2 + k] for k, seed in enumerate(SEEDS)})
    except (fit.FitError, inl.InlError) as error:
        print(f"inl: error: {error}", file=sys.stderr)
        return 2

    # datasheet tables
    with open(folder / "inl_stats.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "v_nominal", "inl_nominal_lsb", "dnl_nominal_lsb", "inl_p1_lsb",
                         "inl_p99_lsb", "dnl_p1_lsb", "dnl_p99_lsb"])
        for row in rows:
            writer.writerow([row[0], f"{row[1]:.9f}"] + [f"{value:.6f}" for value in row[2:]])
    with open(folder / "inl_seeds.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "worst_inl_lsb"])
        for seed in SEEDS:
            writer.writerow([seed, f"{worst[seed]:.6f}"])

    nominal_inl = [row[2] for row in rows]
    fit.say(f"INL, this sample's units: worst {inl.worst(sample_inl):.6f} LSB")
    fit.say(f"INL, units at their means: worst {inl.worst(nominal_inl):.6f} LSB")
    fit.say(f"INL over {len(worst)} seeds: median {inl.percentile(worst.values(), 50):.6f}, "
            f"largest {max(worst.values()):.6f} LSB")
    print(f"inl_p99_lsb = {inl.percentile(worst.values(), 99):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
