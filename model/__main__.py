"""Regulator model bench

Runs the block simulations at the corner that signoff sets, builds the model at 0.1 and 5 mA,
prints its figures and writes the curves for the datasheet into the run folder.
"""
import csv
import dataclasses
import os
import pathlib
import sys

import numpy

from model import loop, network, noise, parameters, simulate, supply

LOADS = {"100u": 100e-6, "5m": 5e-3}
ONE_MEGAHERTZ = int(numpy.argmin(abs(simulate.FREQUENCY - 1e6)))
HUNDRED_KILOHERTZ = int(numpy.argmin(abs(simulate.FREQUENCY - 1e5)))
LOOP_KILOHERTZ = int(numpy.argmin(abs(loop.FREQUENCY - 1e3)))


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise simulate.SimulationError(f"{', '.join(missing)} not set; run the model through signoff")
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]))


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main():
    header, netlist, folder, temperature = environment()

    # simulate the blocks at each load
    models = {}
    for name, load in LOADS.items():
        run_folder = folder / f"load_{name}"
        simulate.prepare(run_folder, header, netlist, load)
        values, blocks = simulate.measure(run_folder)
        extracted = parameters.extract(blocks)
        models[name] = (run_folder, blocks, extracted, network.build(extracted))

    # loop at each load
    figures = {}
    loop_columns = [loop.FREQUENCY]
    for name, (_, _, _, regulator) in models.items():
        gain = loop.loop_gain(regulator)
        margin, crossing = loop.phase_margin(loop.FREQUENCY, gain)
        figures[f"pm_model_{name}_deg"] = margin
        figures[f"unity_model_{name}_mhz"] = crossing / 1e6
        figures[f"loop_gain_1k_model_{name}_db"] = 20 * numpy.log10(abs(gain[LOOP_KILOHERTZ]))
        loop_columns += [20 * numpy.log10(abs(gain)), numpy.degrees(numpy.unwrap(numpy.angle(gain)))]
        poles = network.poles(regulator)
        print(f"model: {name}: closed-loop poles (kHz): "
              + ", ".join(f"{pole.real / 1e3:.1f}{pole.imag / 1e3:+.1f}j" for pole in poles[:6]))

    # noise and supply rejection at 5 mA against the whole regulator on transistors
    run_folder, blocks, extracted, regulator = models["5m"]
    print("model: 5m: whole regulator .noise and .ac", flush=True)
    transistor_noise, transistor_supply = simulate.regulator(run_folder)
    sources = noise.contributions(regulator, blocks, simulate.FREQUENCY, temperature)
    density = sum(sources.values())
    model_1m = numpy.sqrt(density[ONE_MEGAHERTZ])
    transistor_1m = numpy.sqrt(transistor_noise[ONE_MEGAHERTZ])
    figures["vn_1m_model_nv"] = model_1m * 1e9
    figures["vn_1m_transistor_nv"] = transistor_1m * 1e9
    figures["noise_1m_error_db"] = abs(20 * numpy.log10(model_1m / transistor_1m))
    figures["vn_int_1k_10m_uv"] = noise.integrate(simulate.FREQUENCY, density) * 1e6
    figures["vn_int_transistor_1k_10m_uv"] = noise.integrate(simulate.FREQUENCY, transistor_noise) * 1e6
    model_supply = supply.supply_gain(regulator, simulate.FREQUENCY)
    figures["psrr_100k_model_db"] = supply.rejection_db(model_supply[HUNDRED_KILOHERTZ])
    figures["psrr_100k_transistor_db"] = supply.rejection_db(transistor_supply[HUNDRED_KILOHERTZ])

    # share of each source and each supply path
    for source, part in sorted(sources.items(), key=lambda item: -item[1][ONE_MEGAHERTZ]):
        print(f"model: noise at 1 MHz from {source}: {numpy.sqrt(part[ONE_MEGAHERTZ]) * 1e9:.2f} nV/rtHz")
    for path, nodes in supply.PATHS.items():
        alone = supply.supply_gain(regulator, simulate.FREQUENCY, nodes)[HUNDRED_KILOHERTZ]
        print(f"model: supply at 100 kHz through {path}: {-supply.rejection_db(alone):.1f} dB")

    # curves for the datasheet
    write_csv(folder / "noise.csv", ["frequency_hz", "transistor_nv_per_rthz", "model_nv_per_rthz"],
              zip(simulate.FREQUENCY, numpy.sqrt(transistor_noise) * 1e9, numpy.sqrt(density) * 1e9))
    write_csv(folder / "supply.csv", ["frequency_hz", "transistor_psrr_db", "model_psrr_db"],
              zip(simulate.FREQUENCY, supply.rejection_db(transistor_supply), supply.rejection_db(model_supply)))
    write_csv(folder / "loop.csv",
              ["frequency_hz", "gain_db_100u", "phase_deg_100u", "gain_db_5m", "phase_deg_5m"],
              zip(*loop_columns))
    write_csv(folder / "contributions.csv", ["source", "noise_1m_nv_per_rthz"],
              [(source, numpy.sqrt(part[ONE_MEGAHERTZ]) * 1e9) for source, part in sources.items()])
    names = [field.name for field in dataclasses.fields(parameters.Parameters) if field.name != "supply"]
    write_csv(folder / "parameters.csv", ["parameter"] + [f"load_{name}" for name in LOADS],
              [[field] + [getattr(models[name][2], field) for name in LOADS] for field in names])

    # figures
    for name, value in figures.items():
        if not numpy.isfinite(value):
            raise simulate.SimulationError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (simulate.SimulationError, ValueError, numpy.linalg.LinAlgError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
