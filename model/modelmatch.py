#!/usr/bin/env python3
"""velt model against the transistors at the 63 carry codes, one mismatch sample"""

import sys

import numpy as np

import fit
import dnl


def main():
    try:
        folder, header, netlist = fit.environment()

        # transistors: the carry deck on velt_path and its DNL
        deck = fit.bench_deck(fit.ROOT / "benches" / "carrydnl.sp", folder / "carrydnl.sp",
                              header, netlist)
        fit.say("transistors: carry deck, 128 codes")
        fit.ngspice(deck, folder, ["carry.txt"])
        points = dnl.read_points(folder / "carry.txt")
        transistors = dict(dnl.carry_dnl(points))

        # block runs of the same sample
        params, path = fit.block_runs(folder, header, netlist)
        config = path["config"]
        codes = np.rint(config["v(code_in)"]).astype(int)
        differences = [abs(volts - points[code]) for code, volts in zip(codes, config["v(xdut.dac)"])]
        worst = max(differences)
        fit.say(f"same sample: dac at code 512, carry deck {points[512]:.9f} V, block run "
                f"{config['v(xdut.dac)'][codes.tolist().index(512)]:.9f} V; worst difference over "
                f"the 128 codes {worst * 1e6:.4f} uV")
        if worst > 1e-6:
            raise fit.FitError("the block run drew another sample than the carry deck")
        tight = {code: volts for code, volts in zip(path["codes"], path["dac"])}
        fit.say("solver: tight-tolerance block sweep against the carry deck, worst "
                f"{max(abs(tight[code] - points[code]) for code in points) * 1e6:.4f} uV")
        fit.write_parameters(folder, params)

        # model with this sample's parameters, the carry deck's sweep
        fit.say("model: codes 0..1023, of which the carry deck's 128 are compared")
        codes, volts = fit.model_deck(folder, "model_codes", [fit.model_card("velt_fit", params)])
        model_points = {int(code): float(volts[0][code]) for code in tight}
        fit.say("model against the block run's dac: worst "
                f"{max(abs(model_points[code] - tight[code]) for code in tight) * 1e6:.4f} uV")
        model = dict(dnl.carry_dnl(model_points))
    except (fit.FitError, dnl.SweepError) as error:
        print(f"modelmatch: error: {error}", file=sys.stderr)
        return 2

    # both DNLs code by code
    fit.say("code  transistors_lsb  model_lsb  difference_lsb")
    errors = []
    for carry in sorted(transistors):
        difference = model[carry] - transistors[carry]
        errors.append(abs(difference))
        fit.say(f"{carry:4d}  {transistors[carry]:15.6f}  {model[carry]:9.6f}  {difference:14.6f}")
    fit.say(f"transistors' carry DNL {min(transistors.values()):.6f} .. "
            f"{max(transistors.values()):.6f} LSB; model {min(model.values()):.6f} .. "
            f"{max(model.values()):.6f} LSB")
    print(f"dnl_error_lsb = {max(errors):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
