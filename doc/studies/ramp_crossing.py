import numpy as np

# planned vsen, taken as straight, and a ramp slope that follows kT/q
temperature = np.arange(0.0, 101.0, 10.0)
vsen = 0.58 - (0.58 - 0.35) * temperature / 100.0
slope = 1.7 * (273.15 + temperature) / 300.15          # mV/us, 1.7 at 27 C
crossing = 1000.0 * vsen / slope                        # us

line = np.polyfit(temperature, crossing, 1)
residual = crossing - np.polyval(line, temperature)
print("crossing_us", " ".join(f"{t:.0f}" for t in crossing))
print(f"worst_residual_c = {np.max(np.abs(residual)) / abs(line[0]):.2f}")
