# Power-down inside a frame read as a valid current

## Cause

The review of the revised plan worked through a power-down that rises inside a frame while the sequencer runs on. PD resets both holds in the macro, so a PD in ticks 15 to 17 wiped V_MEAS after its window had closed, and after wake the SC at tick 18 converted the empty hold. The frame's own V_REF and the V_REF before it were both good, so the reading passed the validity check. With the centred trim of the trim tests, 0 V against a V_REF of 0.2 V converts to -6.6 mA, and only the low side of the range flag keeps that reading from being valid. A PD in tick 3 had the sequencer sample V_MEAS while the bias was still starting, which takes about 1 us at ss and -40 C, and a half-started V_MEAS can read inside the range.

## Fix

PD now acts on the sequencer like reset. It enters the reset synchroniser beside rst_n, so it clears every phase register at once and is released two clock edges after it falls. While PD is high, RST_REF and RST_MEAS are high, each once the EN lines of its own hold are low, and every other output is low. After wake the sequencer gives no SC until both holds have been sampled again, so a wiped or half-started hold is never converted, and a pending temperature request is dropped.

WAKE_FRAME is high over the first frame that converts after any release, from reset as well as from PD. The reader restarts there, drops a V_MEAS that still waits for its V_REF and flags the marked frame invalid (`wake` in `Trim.convert` and `wake_frame` in the temperature conversion's `Frame`). The first valid reading therefore comes in the frame after the mark. The model takes PD as well, and its bias starts 1 us after PD falls.

## Run

logic (`signoff sim signoff/measrail.toml logic`), Icarus. The sequencer bench and the reset test enter PD at every tick of a frame and report no failures. In the sequencer bench around the model at typical, the first valid reading after each wake came 6.26 to 6.28 us after PD fell, at most 1.22 percent of span from its load. With PD kept out of the synchroniser, so that the sequencer ran on through power-down, the same bench flagged readings 61 percent of span high and 79 percent of span low as valid.
