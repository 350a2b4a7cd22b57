def figures(stdout):
    """Lines 'name = value' of a bench's output, as a dict of floats."""
    out = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            out[name.strip()] = float(value)
    return out
