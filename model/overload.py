import numpy as np

from model import tdc_coefficients as tdc

DITHER = 0.1
STABLE_INPUT = 0.7
OVERLOAD_INPUTS = (1.1, 1.25, 1.5)
CLAMP_VOLTS = 0.7
RUN_LIMIT = 24
MARGIN = 1.5
# the bit still changes for some cycles after a step beyond full scale, before the run starts
TRIP_ALLOWANCE = 12
CYCLES = 20000
START = 500


def dither_signs(cycles):
    # the logic's prbs, x^15 + x^14 + 1 from all ones, one sign a cycle
    state = 0x7fff
    signs = np.empty(cycles)
    for n in range(cycles):
        signs[n] = 1.0 if state >> 14 & 1 else -1.0
        state = ((state << 1) | ((state >> 14 ^ state >> 13) & 1)) & 0x7fff
    return signs


def longest_run(bits):
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or not np.all(np.abs(bits) == 1):
        raise ValueError("bits must be a sequence of +1 and -1")
    if bits.size == 0:
        return 0
    edges = np.flatnonzero(np.diff(bits) != 0)
    return int(np.max(np.diff(np.concatenate([[-1], edges, [bits.size - 1]]))))


class Modulator:
    def __init__(self, gains=(1.0, 1.0, 1.0), delay=tdc.LOOP_DELAY, clamped=True):
        self.coefficients = tdc.fit_coefficients(delay)
        self.gains = np.asarray(gains, dtype=float)
        matrix, feedback = tdc.state_space(self.coefficients, gains)
        early, early_input = tdc.propagate(matrix, feedback, delay)
        middle, middle_input = tdc.propagate(matrix, feedback, 0.5 - delay)
        self.late, self.late_input = tdc.propagate(matrix, feedback, 0.5)
        self.first = middle @ early
        self.first_previous = middle @ early_input
        self.first_current = middle_input
        self.charge = self.gains[0] * self.coefficients[0]

        # the clamps conduct at CLAMP_VOLTS, against STATE_SWING at the peak state of the stable input
        _, states, _ = tdc.simulate(self.coefficients, (1, 1, 1), tdc.LOOP_DELAY, STABLE_INPUT)
        peaks = np.max(np.abs(states[START:]), axis=0)
        self.clamp = CLAMP_VOLTS * peaks / tdc.STATE_SWING if clamped else np.full(3, np.inf)

    def run(self, levels, run_limit=None):
        # levels in units of full scale, one a cycle, give the bits and the cycles held in reset
        levels = np.asarray(levels, dtype=float)
        if levels.ndim != 1 or not np.all(np.isfinite(levels)):
            raise ValueError("levels must be a finite sequence")
        if run_limit is not None and run_limit < 2:
            raise ValueError("the run limit must be at least 2")
        signs = dither_signs(levels.size)
        state = np.zeros(3)
        previous_bit, bit = 1.0, 1.0
        counted_bit, count, held = 1.0, 0, False
        bits = np.empty(levels.size)
        resets = np.zeros(levels.size, dtype=bool)
        for n, level in enumerate(levels):
            # feedback of the last two bits up to the rising edge, none while held
            if not held:
                state = self.first @ state + self.first_previous * previous_bit + self.first_current * bit

            # rising edge, the detector counts the bit and may hold the integrators for one cycle
            count = count + 1 if bit == counted_bit else 1
            counted_bit = bit
            held = run_limit is not None and count == run_limit
            if held:
                count = 0
                state = np.zeros(3)
                resets[n] = True
            else:
                state[0] += self.charge * level
                state = self.late @ state + self.late_input * bit
                state = np.clip(state, -self.clamp, self.clamp)

            # falling edge, the quantizer with the dither
            previous_bit = bit
            bit = 1.0 if state[2] + DITHER * signs[n] >= 0 else -1.0
            bits[n] = bit
        return bits, resets


def longest_in_range(modulator, levels, cycles=CYCLES):
    return {level: longest_run(modulator.run(np.full(cycles, level))[0][START:]) for level in levels}


def trip_cycles(modulator, before, after, run_limit=RUN_LIMIT, step=START):
    # cycles from a step of the input to the first reset
    levels = np.concatenate([np.full(step, before), np.full(4 * run_limit, after)])
    _, resets = modulator.run(levels, run_limit)
    trips = np.flatnonzero(resets[step:])
    return int(trips[0]) + 1 if trips.size else None


def recovery_cycles(modulator, overload, level, run_limit, hold=100, step=START):
    # cycles from the input's return into range to the first bit of its sign
    levels = np.concatenate([np.full(step, 0.0), np.full(hold, overload), np.full(4 * RUN_LIMIT, level)])
    bits, _ = modulator.run(levels, run_limit)
    following = np.flatnonzero(bits[step + hold:] == np.sign(level))
    return int(following[0]) + 1 if following.size else None


def main():
    nominal = Modulator()
    levels = np.round(np.arange(-STABLE_INPUT, STABLE_INPUT + 0.01, 0.1), 2) + 0.0
    longest = longest_in_range(nominal, levels)
    print("input  longest_run")
    for level, run in longest.items():
        print(f"{level:5.2f} {run:12d}")
    worst = max(longest.values())

    # the gain spreads of tdc_coefficients' table, at both edges of the stable input
    spreads = [(0.75, 0.75, 0.75), (1.25, 1.25, 1.25), (0.75, 1.25, 1.25), (1.25, 0.75, 0.75)]
    spread_worst = max(max(longest_in_range(Modulator(gains), (-STABLE_INPUT, STABLE_INPUT)).values())
                       for gains in spreads)
    print(f"longest run up to {STABLE_INPUT} of full scale, nominal {worst}, gain spread {spread_worst}")
    print(f"run limit {RUN_LIMIT}, {RUN_LIMIT / worst:.2f} times the nominal longest run, "
          f"{RUN_LIMIT - spread_worst} cycles above the spread's")

    print("before  after  trip_cycles")
    trips = []
    for overload in OVERLOAD_INPUTS:
        for sign in (1, -1):
            for before in (0.0, -sign * STABLE_INPUT):
                cycles = trip_cycles(nominal, before, sign * overload)
                trips.append(cycles)
                print(f"{before:6.2f} {sign * overload:6.2f} {cycles:12}")

    # recovery over every phase of the resets against the input's return
    print("clamps  overload  level  without  with_worst  with_mean")
    for clamped in (True, False):
        modulator = Modulator(clamped=clamped)
        for overload, level in ((1.25, -0.5), (-1.25, 0.5)):
            without = recovery_cycles(modulator, overload, level, None)
            recovered = [recovery_cycles(modulator, overload, level, RUN_LIMIT, hold=100 + shift)
                         for shift in range(RUN_LIMIT)]
            shown = without if without is not None else f"over {4 * RUN_LIMIT}"
            print(f"{'yes' if clamped else 'no':>6} {overload:9.2f} {level:6.2f} {shown:>8} "
                  f"{max(recovered):11} {np.mean(recovered):10.1f}")

    ok = (RUN_LIMIT >= MARGIN * worst and RUN_LIMIT > spread_worst
          and all(cycles is not None and cycles <= RUN_LIMIT + TRIP_ALLOWANCE for cycles in trips))
    print(f"overload_ok = {int(ok)}")
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
