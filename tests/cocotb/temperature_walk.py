"""Temperature walk: lock at -40 C with the controller in Icarus around the typical plant, then walk to 125 C with the
band frozen and report whether the lock holds and how near vctrl comes to a window tap."""

import argparse
import sys
import time
from pathlib import Path

import cocotb

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
from test_controller import FREF, LOCKED, figure, finish, lock, power_up  # noqa: E402

# The frozen band's drift comes from one scratch run of band 7 at tt (transient oscillator runs at two
# temperatures), not from a bench of the sign-off configuration.
DRIFT = -31.5e-6                # a kelvin
MEASURED_AT = 27.0              # C, where the plant case was fitted
COLD, HOT = -40.0, 125.0
# 10 K a millisecond is faster than a die heats under a load step, yet each kelvin lasts 10000
# reference cycles, far beyond the loop's settling, so the lock point follows as it would more slowly.
RATE_K_PER_MS = 10.0
STEP_CYCLES = 100               # the temperature moves every microsecond
SETTLE_CYCLES = 2000


@cocotb.test()
async def walk_cold_to_hot(dut):
    harness = await power_up(dut, 40, drift=DRIFT)
    plant = harness.plant
    plant.set_temperature(COLD - MEASURED_AT)
    if await lock(harness) is None:
        finish(harness)
        return
    await harness.cycles(SETTLE_CYCLES)
    band = harness.outputs.get("band")
    start_voltage = plant.control_voltage()
    figure("walk_band", band)
    figure("walk_start_vctrl_v", start_voltage)
    figure("walk_rate_k_per_ms", RATE_K_PER_MS)

    steps = round((HOT - COLD) / RATE_K_PER_MS * 1e-3 * FREF / STEP_CYCLES)
    margin, lost_at = float("inf"), None
    for step in range(1, steps + 1):
        temperature = COLD + (HOT - COLD) * step / steps
        plant.set_temperature(temperature - MEASURED_AT)
        await harness.cycles(STEP_CYCLES)
        voltage = plant.control_voltage()
        margin = min(margin, voltage - plant.vlow, plant.vhigh - voltage)
        if harness.outputs.get("locked") != 1 or harness.state() != LOCKED:
            lost_at = temperature
            break
    figure("walk_held", int(lost_at is None))
    figure("walk_margin_mv", margin * 1e3)
    if lost_at is None:
        figure("walk_end_vctrl_v", plant.control_voltage())
        harness.dut._log.info(f"lock held from {COLD:.0f} to {HOT:.0f} C in band {band}, vctrl "
                              f"{start_voltage:.4f} to {plant.control_voltage():.4f} V, nearest tap "
                              f"{margin * 1e3:.1f} mV away")
    else:
        figure("walk_lost_at_c", lost_at)
        harness.fail(f"lock lost at {lost_at:.1f} C in band {band}, from vctrl {start_voltage:.4f} V")
    finish(harness)


def main(argv=None):
    import runner

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "temperature_walk")
    parser.add_argument("--case", type=Path, default=ROOT / "tests" / "cases" / "model_tt.json")
    arguments = parser.parse_args(argv)
    start = time.process_time(), time.monotonic()
    passed, found = runner.run_cases(arguments.build, arguments.case, 1, module=Path(__file__))
    for name, value in found.items():
        print(f"{name} = {value:g}")
    held = passed.get("walk_cold_to_hot")
    print(f"temperature walk {COLD:.0f} to {HOT:.0f} C at {RATE_K_PER_MS:g} K/ms with the band frozen, drift "
          f"{DRIFT * 1e6:.1f} ppm/K: lock {'held' if held else 'not held'}, nearest tap "
          f"{found.get('walk_margin_mv', float('nan')):.1f} mV away ({time.monotonic() - start[1]:.0f} s)")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
