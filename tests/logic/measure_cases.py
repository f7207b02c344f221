import json
import os
from pathlib import Path

import cocotb

import training
from model.sources import prbs7

ORDER = (4, 0, 5, 1, 6, 2, 7, 3)


def data_word(bits):
    value = 0
    for position, bit in enumerate(bits):
        value |= bit << ORDER[position]
    return value


class ScriptedLane:
    """PRBS7 words that ignore every code, blank while bias_en is low and for a set count of words after it rises."""

    def __init__(self, blank, fail_after=None):
        self.bits = prbs7(127)
        self.position = 0
        self.blank = blank
        self.fail_after = fail_after
        self.powered = 0

    def word(self, controls):
        bits = [self.bits[(self.position + index) % 127] for index in range(8)]
        self.position += 8
        self.powered = self.powered + 1 if controls["bias_en"] else 0
        if self.powered <= self.blank:
            return 0, 0
        if self.fail_after is not None and self.powered > self.fail_after:
            return data_word(bits) ^ 0x01, 0
        return data_word(bits), 0


@cocotb.test()
async def wake_known(dut):
    lane = ScriptedLane(int(os.environ["GRORX_BLANK"]),
                        int(os.environ["GRORX_FAIL_AFTER"]) if os.environ.get("GRORX_FAIL_AFTER") else None)
    loop = training.Loop(dut, lane, make_controls=dict)
    await loop.begin()
    await loop.write(training.COUPLE_WAIT, 0xFFFF)
    await loop.write(training.CTRL, training.START)
    await loop.write(training.CTRL, training.CHECK_RESTART)
    await loop.run(300)
    await loop.write(training.CTRL, training.IDLE)
    await loop.run(100)
    await loop.write(training.CTRL, 0)
    wake = await training.measure_wake(loop)
    Path(os.environ["GRORX_RESULT"]).write_text(json.dumps({"wake_word_clocks": wake}) + "\n")
