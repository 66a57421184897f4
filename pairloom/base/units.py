"""Quantities with units, and the checks every primitive runs at construction."""

from __future__ import annotations

from fractions import Fraction

import pint

ureg = pint.UnitRegistry()
Q_ = ureg.Quantity

GRID = Q_(5, "nm")


class ParameterError(ValueError):
    """A primitive was given a value it can't be built from."""


def quantity(field: str, value, unit: str, *, minimum=None, maximum=None,
             strict_minimum: bool = False, grid=None) -> pint.Quantity:
    """Check one field and return it in `unit`.

    Strings such as '1.4 um' are parsed. A bare number has no unit and is refused.
    """
    expected = ureg.Unit(unit)
    if isinstance(value, str):
        try:
            value = Q_(value)
        except Exception:
            raise ParameterError(f"{field}: can't read {value!r} as a quantity in {expected:~}") from None
    if not isinstance(value, pint.Quantity):
        raise ParameterError(f"{field}: {value!r} has no unit; give a quantity in {expected:~}")
    if value.dimensionality != expected.dimensionality:
        raise ParameterError(f"{field}: {value:~} is not in {expected:~} (expected the dimension {expected.dimensionality})")
    value = value.to(expected)
    magnitude = value.magnitude
    if minimum is not None:
        low = Q_(minimum).to(expected).magnitude if isinstance(minimum, (str, pint.Quantity)) else minimum
        if magnitude < low or (strict_minimum and magnitude == low):
            sign = ">" if strict_minimum else ">="
            raise ParameterError(f"{field}: {value:~} is out of range; it must be {sign} {low} {expected:~}")
    if maximum is not None:
        high = Q_(maximum).to(expected).magnitude if isinstance(maximum, (str, pint.Quantity)) else maximum
        if magnitude > high:
            raise ParameterError(f"{field}: {value:~} is out of range; it must be <= {high} {expected:~}")
    if grid is not None:
        step = Q_(grid).to(expected).magnitude if isinstance(grid, (str, pint.Quantity)) else grid
        steps = magnitude / step
        if abs(steps - round(steps)) > 1e-6:
            raise ParameterError(f"{field}: {value:~} is off the {Q_(grid).to('nm'):~} grid")
    return value


def length(field: str, value, *, minimum=None, maximum=None, grid=GRID) -> pint.Quantity:
    """A drawn length in um, on the manufacturing grid, positive or at least `minimum`."""
    if minimum is None:
        return quantity(field, value, "um", minimum=0, strict_minimum=True, maximum=maximum, grid=grid)
    return quantity(field, value, "um", minimum=minimum, maximum=maximum, grid=grid)


def count(field: str, value, *, minimum: int = 1, maximum: int | None = None) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{field}: {value!r} is not a whole number")
    if value < minimum or (maximum is not None and value > maximum):
        upper = f" and <= {maximum}" if maximum is not None else ""
        raise ParameterError(f"{field}: {value} is out of range; it must be >= {minimum}{upper}")
    return value


def ratio(field: str, value) -> Fraction:
    """A dimensionless ratio, such as 3 or '3/1'."""
    if isinstance(value, pint.Quantity):
        if not value.dimensionless:
            raise ParameterError(f"{field}: {value:~} is not dimensionless")
        value = value.to("").magnitude
    try:
        result = Fraction(value).limit_denominator(1000)
    except (TypeError, ValueError):
        raise ParameterError(f"{field}: can't read {value!r} as a ratio") from None
    if result <= 0:
        raise ParameterError(f"{field}: {value!r} is out of range; it must be > 0")
    return result


def nm(value: pint.Quantity) -> int:
    """A length in database units (1 nm), for drawing."""
    return round(value.to("nm").magnitude)


def spice_um(value: pint.Quantity) -> str:
    """A length as SPICE writes it, such as '1.4u'."""
    number = value.to("um").magnitude
    return f"{number:.6g}u"
