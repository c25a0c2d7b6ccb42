import math

import numpy as np

ORDER = 3
OUT_OF_BAND_GAIN = 1.35
LOOP_DELAY = 0.03
FIT_TAPS = 12

PERIOD = 10e-9
DAC_CURRENT = 2e-6
STATE_SWING = 0.3

# the kit's res_xhigh_po_0p35 reads 7.37 kohm per um in an operating-point run at tt
# (104.4 kohm at 14.19 um), about 30% above its nominal sheet value
RESISTANCE_PER_LENGTH = 7.37e3


def ntf_denominator(cutoff):
    k = np.arange(ORDER)
    analog = cutoff * np.exp(1j * np.pi * (2 * k + ORDER + 1) / (2 * ORDER))
    poles = (1 + analog / 2) / (1 - analog / 2)
    return np.real(np.poly(poles))


def ntf_coefficients():
    # bisect the cutoff until |NTF(-1)| is the out-of-band gain
    numerator = np.poly(np.ones(ORDER))
    low, high = 1e-3, 3.0
    for _ in range(60):
        cutoff = 0.5 * (low + high)
        denominator = ntf_denominator(cutoff)
        gain = abs(np.polyval(numerator, -1) / np.polyval(denominator, -1))
        if gain > OUT_OF_BAND_GAIN:
            high = cutoff
        else:
            low = cutoff
    return numerator, denominator


def impulse_response(numerator, denominator, taps):
    # taps 1 to taps of L(z) = D(z)/N(z) - 1, a series in 1/z
    series = np.zeros(taps + 1)
    residual = np.concatenate([denominator - numerator, np.zeros(taps + 1)])
    for n in range(taps + 1):
        series[n] = residual[n] / numerator[0]
        residual[n:n + ORDER + 1] -= series[n] * numerator
    return series[1:]


def path_responses(delay, taps):
    # 1/s^m driven by the DAC pulse from delay to 1 + delay, sampled at n
    n = np.arange(1, taps + 1, dtype=float)
    columns = []
    for m in (3, 2, 1):
        rise = np.clip(n - delay, 0, None) ** m
        fall = np.clip(n - 1 - delay, 0, None) ** m
        columns.append((rise - fall) / math.factorial(m))
    return np.array(columns).T


def fit_coefficients(delay):
    numerator, denominator = ntf_coefficients()
    target = impulse_response(numerator, denominator, FIT_TAPS)
    paths = path_responses(delay, FIT_TAPS)
    weights = 1.0 / np.arange(1, FIT_TAPS + 1) ** 2
    solution, *_ = np.linalg.lstsq(paths * weights[:, None], target * weights, rcond=None)
    return solution


def state_space(coefficients, gains):
    a1, a2, a3 = coefficients
    g1, g2, g3 = gains
    matrix = np.array([[0, 0, 0], [g2, 0, 0], [0, g3, 0]], dtype=float)
    feedback = -np.array([g1 * a1, g2 * a2, g3 * a3])
    return matrix, feedback


def propagate(matrix, feedback, duration):
    # exact step over a constant DAC level, the chain matrix is nilpotent
    identity = np.eye(3)
    transition = identity + matrix * duration + matrix @ matrix * duration ** 2 / 2
    integral = (identity * duration + matrix * duration ** 2 / 2
                + matrix @ matrix * duration ** 3 / 6)
    return transition, integral @ feedback


def discrete_loop(coefficients, gains, delay):
    matrix, feedback = state_space(coefficients, gains)
    early, early_input = propagate(matrix, feedback, delay)
    late, late_input = propagate(matrix, feedback, 1 - delay)
    transition = late @ early
    current = late_input
    previous = late @ early_input
    return transition, current, previous


def noise_transfer(coefficients, gains, delay, points=2048):
    transition, current, previous = discrete_loop(coefficients, gains, delay)
    output = np.array([0.0, 0.0, 1.0])
    closed = np.zeros((4, 4))
    closed[:3, :3] = transition + np.outer(current, output)
    closed[:3, 3] = previous
    closed[3, :3] = output
    radius = max(abs(np.linalg.eigvals(closed)))
    frequencies = np.linspace(1e-4, np.pi, points)
    gain = []
    for omega in frequencies:
        z = np.exp(1j * omega)
        resolvent = np.linalg.solve(z * np.eye(3) - transition, current + previous / z)
        gain.append(abs(1.0 / (1.0 - output @ resolvent)))
    return radius, max(gain)


def simulate(coefficients, gains, delay, level, cycles=2000, dither=0.0, seed=1):
    # the pump charge arrives half a period before each sample
    matrix, feedback = state_space(coefficients, gains)
    early, early_input = propagate(matrix, feedback, delay)
    middle, middle_input = propagate(matrix, feedback, 0.5 - delay)
    late, late_input = propagate(matrix, feedback, 0.5)
    generator = np.random.default_rng(seed)
    state = np.zeros(3)
    previous_bit, bit = 1.0, 1.0
    bits, states, inputs = [], [], []
    for _ in range(cycles):
        state = early @ state + early_input * previous_bit
        state = middle @ state + middle_input * bit
        state[0] += gains[0] * coefficients[0] * level
        state = late @ state + late_input * bit
        offset = dither * (1 if generator.random() < 0.5 else -1)
        previous_bit = bit
        bit = 1.0 if state[2] + offset >= 0 else -1.0
        bits.append(bit)
        states.append(state.copy())
        inputs.append(state[2])
        if np.max(np.abs(state)) > 1e3:
            return None
    return np.array(bits), np.array(states), np.array(inputs)


def stable_input(coefficients, gains, delay):
    # largest input, in steps of 0.01, whose bit mean still tracks it
    stable = 0.0
    for level in np.arange(0.6, 1.0, 0.01):
        result = simulate(coefficients, gains, delay, level)
        if result is None:
            break
        bits, states, _ = result
        if abs(np.mean(bits[500:]) - level) > 0.02 or np.max(np.abs(states[500:, 2])) > 50:
            break
        stable = level
    return stable


def main():
    coefficients = fit_coefficients(LOOP_DELAY)
    a1, a2, a3 = coefficients
    print(f"a1 = {a1:.5f}")
    print(f"a2 = {a2:.5f}")
    print(f"a3 = {a3:.5f}")

    print("spread     delay  radius  out_of_band  stable_input")
    for spread in (1.0, 0.75, 1.25):
        for delay in (0.0, LOOP_DELAY, 0.05):
            gains = (spread,) * 3
            radius, gain = noise_transfer(coefficients, gains, delay)
            level = stable_input(coefficients, gains, delay)
            print(f"{spread:6.2f} {delay:9.2f} {radius:7.3f} {gain:12.3f} {level:13.2f}")

    # mixed spread of the charge integrator against the two RC integrators
    for gains in ((0.75, 1.25, 1.25), (1.25, 0.75, 0.75)):
        radius, gain = noise_transfer(coefficients, gains, LOOP_DELAY)
        level = stable_input(coefficients, gains, LOOP_DELAY)
        print(f"{str(gains):>16} {radius:6.3f} {gain:12.3f} {level:13.2f}")

    bits, states, inputs = simulate(coefficients, (1, 1, 1), LOOP_DELAY, 0.7)
    peaks = np.max(np.abs(states[500:]), axis=0)
    quantizer_gain = np.mean(np.abs(inputs[500:])) ** -1
    print("state peaks at 0.7 of full scale:", np.round(peaks, 4))
    print(f"effective quantizer gain {quantizer_gain:.3f}")

    # circuit values for a peak differential swing of STATE_SWING on every state
    scale = STATE_SWING / peaks
    first_capacitor = 2 * DAC_CURRENT * PERIOD / (a1 * scale[0])
    second_capacitor = 2 * DAC_CURRENT * PERIOD / (a2 * scale[1])
    third_capacitor = 2 * DAC_CURRENT * PERIOD / (a3 * scale[2])
    second_resistor = PERIOD * scale[0] / (scale[1] * second_capacitor)
    third_resistor = PERIOD * scale[1] / (scale[2] * third_capacitor)
    print(f"volts per unit state {np.round(scale, 4)}")
    print(f"C1 {first_capacitor * 1e15:.1f} fF, C2 {second_capacitor * 1e15:.1f} fF, "
          f"C3 {third_capacitor * 1e15:.1f} fF")
    print(f"R2 {second_resistor / 1e3:.1f} kohm, R3 {third_resistor / 1e3:.1f} kohm")
    print(f"res_xhigh_po_0p35 lengths, R2 {second_resistor / RESISTANCE_PER_LENGTH:.2f} um, "
          f"R3 {third_resistor / RESISTANCE_PER_LENGTH:.2f} um")
    sides = [(-0.76 + math.sqrt(0.76 ** 2 + 8 * c * 1e15)) / 4
             for c in (first_capacitor, second_capacitor, third_capacitor)]
    print("square cap_mim_m3_1 sides, um:", np.round(sides, 2))
    print(f"dither 0.1 at the quantizer {0.1 * scale[2] * 1e3:.1f} mV differential")


if __name__ == "__main__":
    main()
