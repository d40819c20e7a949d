import math


def finite(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def positive(name, value):
    number = finite(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return number


def nonnegative(name, value):
    number = finite(name, value)
    if number < 0:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return number


def whole(name, value):
    number = nonnegative(name, value)
    if number != int(number):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    return int(number)


def device_count(name, value):
    """Nx of an npn13G2, a whole number from 1 to 10 as the kit's model allows."""
    number = positive(name, value)
    if number != int(number) or not 1 <= number <= 10:
        raise ValueError(f"{name} must be a whole number from 1 to 10, got {value!r}")
    return int(number)


def db(ratio):
    return 20 * math.log10(ratio)
