from benches import drift
from hemcurve import simulate

TEMPERATURES = (drift.COLD, drift.TRIM_TEMPERATURE, drift.HOT)


def main():
    corner = simulate.Corner()
    vbg = drift.powered_up(corner, "spread", 0, TEMPERATURES)
    for name, value in zip(("cold", "trim", "hot"), vbg):
        print(f"vbg_{name}_v = {value:.7f}")


if __name__ == "__main__":
    simulate.command("spread", main)
