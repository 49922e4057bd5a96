import math
import sys

from hulrx.errors import MeasurementError


def print_figures(program, compute):
    """Print compute()'s figures as "name = value", or its error, and return the exit status."""
    try:
        figures = compute()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is {value}, not a finite number")
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    # print only once every figure is known, so a failure leaves nothing on stdout
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return 0
