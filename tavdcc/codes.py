from .tuning import response


def measure(folder, code):
    """f0 and Q of one code of the sweep, from the AC run that code_ac wrote in the code's folder."""
    f0, q, _, _ = response(folder / "code_ac.txt")
    return {f"f0_code{code:02d}_mhz": f0 / 1e6, f"q_code{code:02d}": q}
