import numpy as np

VTUNE_POINTS = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)


def tuning_names():
    return [f"f_vt{str(v).replace('.', 'p')}_ghz" for v in VTUNE_POINTS]


class OscillatorFit:
    """Cubic through the four tuning points nearest the target, so the gain is right where the loop locks."""

    def __init__(self, vtune, frequency_hz, taps_high_hz, taps_low_hz, target_hz):
        vtune = np.asarray(vtune, dtype=float)
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        if len(vtune) < 4 or np.any(np.diff(frequency_hz) <= 0):
            raise ValueError("the tuning curve must rise with vtune at four points or more")
        if not frequency_hz[0] <= target_hz <= frequency_hz[-1]:
            raise ValueError(f"{target_hz / 1e9:.4f} GHz is outside the fitted band")
        nearest = np.sort(np.argsort(np.abs(frequency_hz - target_hz))[:4])
        self.middle = float(np.mean(vtune[nearest]))
        self.coefficients = np.polyfit(vtune[nearest] - self.middle, frequency_hz[nearest], 3)[::-1]
        self.tap_hz = (taps_high_hz - taps_low_hz) / 8
        self.vtune_low, self.vtune_high = vtune[nearest[0]], vtune[nearest[-1]]

    def frequency(self, vtune):
        x = np.asarray(vtune, dtype=float) - self.middle
        return sum(c * x**power for power, c in enumerate(self.coefficients))

    def gain(self, vtune):
        x = vtune - self.middle
        return sum(power * c * x ** (power - 1) for power, c in enumerate(self.coefficients) if power)

    def vtune_for(self, frequency_hz):
        low, high = self.vtune_low, self.vtune_high
        if not self.frequency(low) <= frequency_hz <= self.frequency(high):
            raise ValueError(f"{frequency_hz / 1e9:.4f} GHz is outside the fitted band")
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(middle) < frequency_hz:
                low = middle
            else:
                high = middle
        return (low + high) / 2
