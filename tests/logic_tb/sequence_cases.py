# RTL cold start and wake around the fitted loop model

import json
import os
import pickle
from pathlib import Path

import cocotb

from model.plant import Plant, settle_after
from model.rtl import FAIL_STATE, Sequence

# two wakes each way, so that the ring meets the released divider at different phases
WAKE_SHIFTS = (0.01, -0.01, -0.01, 0.01)


@cocotb.test()
async def cold_start_and_wake(dut):
    with open(os.environ["MODEL_PARAMS"], "rb") as handle:
        params = pickle.load(handle)
    values = [int(n) for n in os.environ["MODEL_N"].split(",")]
    results = Path(os.environ["MODEL_RESULTS"])
    tolerance = float(os.environ["MODEL_TOLERANCE_PS"]) * 1e-12
    lock_cycles = int(os.environ["MODEL_LOCK_CYCLES"])
    wake_cycles = int(os.environ["MODEL_WAKE_CYCLES"])
    sequence = Sequence(dut, Plant(params))

    for n in values:
        cycles = await sequence.cold_start(Plant(params, seed=n), n, lock_cycles)
        record = {"n": n, "lock_cycles": cycles, "state": int(dut.state.value),
                  "cal_fail": int(dut.state.value) == FAIL_STATE, "band": int(dut.band.value),
                  "icp": int(dut.icp.value), "ratio": int(dut.ratio.value), "ki": int(dut.ki_q.value),
                  "word": int(dut.word.value) / 2 ** (len(dut.word) - 11), "wakes": []}
        dut._log.info("N %d: %s", n, "no lock" if cycles is None else f"locked after {cycles} cycles")

        # Let the loop settle, then wake with the ring shifted either way
        if cycles is not None:
            await sequence.cycles(200)
            for shift in WAKE_SHIFTS:
                errors, locked = await sequence.wake(shift, wake_cycles)
                try:
                    settle = settle_after(errors, tolerance)
                except ValueError:
                    settle = None
                first = next((e for e in errors if e is not None), None)
                record["wakes"].append({"shift": shift, "settle_cycles": settle, "locked": locked,
                                        "first_error": first, "final_error": errors[-1]})
                dut._log.info("N %d, wake %+.0f%%: within %.0f ps after %s cycles, locked %s",
                              n, shift * 100, tolerance * 1e12, settle, locked)
        with results.open("a") as handle:
            handle.write(json.dumps(record) + "\n")
