VALUE = 3


def name():
    # lazy, and still part of the circle
    from .first import NAME

    return NAME
