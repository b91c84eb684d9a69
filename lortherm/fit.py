"""Two-point calibration residual of duty cycle against temperature."""

import argparse
import math
import sys
from pathlib import Path


def residual(temps, duty, cal=(20, 100)):
    """Largest absolute residual in C and the residual at every point, in input order.

    D may be a fraction or a percentage, because only ratios of D differences enter.
    """
    temps = [float(value) for value in temps]
    duty = [float(value) for value in duty]
    if len(temps) != len(duty):
        raise ValueError(f"{len(temps)} temperatures but {len(duty)} duty cycles")
    if len(temps) < 3:
        raise ValueError("at least 3 points are needed, two of them for calibration")
    if not all(math.isfinite(value) for value in temps + duty):
        raise ValueError("NaN or infinite value in the points")

    anchors = []
    for temp in cal:
        matches = [index for index, value in enumerate(temps) if math.isclose(value, temp, abs_tol=1e-9)]
        if len(matches) != 1:
            raise ValueError(f"calibration temperature {temp:g} C must appear exactly once, "
                             f"found {len(matches)} times")
        anchors.append(matches[0])
    temp_a, temp_b = (temps[index] for index in anchors)
    duty_a, duty_b = (duty[index] for index in anchors)
    if duty_a == duty_b:
        raise ValueError(f"equal D at {temp_a:g} C and {temp_b:g} C, the line cannot be inverted")

    slope = (temp_b - temp_a) / (duty_b - duty_a)
    errors = [temp_a + (value - duty_a) * slope - temp for temp, value in zip(temps, duty)]
    return max(abs(error) for error in errors), errors


def read_points(words):
    """Points from T=D words, or from a file holding one 'T D' or 'T=D' a line (# comments)."""
    points = []
    for word in words:
        if "=" in word:
            temp, value = word.split("=", 1)
            points.append((temp, value))
            continue
        path = Path(word)
        if not path.is_file():
            raise ValueError(f"{word}: neither T=D nor a file")
        for number, line in enumerate(path.read_text().splitlines(), 1):
            line = line.split("#", 1)[0].replace("=", " ").split()
            if not line:
                continue
            if len(line) != 2:
                raise ValueError(f"{word}:{number}: expected T and D")
            points.append(tuple(line))
    try:
        return [(float(temp), float(value)) for temp, value in points]
    except ValueError as error:
        raise ValueError(f"bad point: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lortherm.fit",
                                     description="Two-point fit residual of D against T.")
    parser.add_argument("points", nargs="+", help="T=D pairs or files of them")
    parser.add_argument("--cal", default="20,100", help="calibration temperatures in C")
    args = parser.parse_args(argv)

    try:
        cal = tuple(float(value) for value in args.cal.split(","))
        if len(cal) != 2:
            raise ValueError("--cal takes two temperatures")
        points = read_points(args.points)
        temps = [temp for temp, _ in points]
        worst, errors = residual(temps, [value for _, value in points], cal)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"residual_c = {worst:.6f}")
    for temp, error in zip(temps, errors):
        print(f"residual_{temp:g}c = {error:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
