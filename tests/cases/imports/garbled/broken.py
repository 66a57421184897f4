from . import missing


def broken(:
    return missing
