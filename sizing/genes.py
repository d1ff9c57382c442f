import numpy as np

NAMES = ("w1", "l1", "w3", "l3", "w5", "l5", "w6", "l6", "w7", "l7", "ibias")
LOWER = np.array([2.0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0, 0.5, 1.0, 1.0, 1.0])
UPPER = np.array([40.0, 4.0, 20.0, 8.0, 20.0, 8.0, 20.0, 4.0, 20.0, 8.0, 8.0])

IBN_WIDTH_PER_UA = 3.92  # um of one reference output device per uA into M7, twice IBN
GRID_UM = 0.01

PARAMS = ("comp_w1", "comp_l1", "comp_w3", "comp_l3", "comp_w5", "comp_l5",
          "comp_w6", "comp_l6", "comp_w7", "comp_l7", "bias_w_ibn")

# Matched pairs count twice (M1 = M2, M3 = M4), and M8 has M7's gate area
DEVICES = (("w1", "l1", 2), ("w3", "l3", 2), ("w5", "l5", 1), ("w6", "l6", 1), ("w7", "l7", 2))


def snap(value):
    return round(round(float(value) / GRID_UM) * GRID_UM, 6)


def checked(genes):
    genes = np.asarray(genes, dtype=float)
    if genes.shape != (len(NAMES),):
        raise ValueError(f"expected {len(NAMES)} genes, got shape {genes.shape}")
    if not np.all(np.isfinite(genes)):
        raise ValueError(f"genes not finite: {genes}")
    if np.any(genes < LOWER) or np.any(genes > UPPER):
        raise ValueError(f"genes outside their bounds: {genes}")
    return genes


def as_dict(genes):
    return dict(zip(NAMES, checked(genes)))


def params(genes):
    values = as_dict(genes)
    written = {f"comp_{name}": snap(values[name]) for name in NAMES[:-1]}
    written["bias_w_ibn"] = snap(values["ibias"] * IBN_WIDTH_PER_UA)
    return written


def gate_area(genes):
    written = params(genes)
    return sum(count * written[f"comp_{w}"] * written[f"comp_{l}"] for w, l, count in DEVICES)


def sizes_text(genes, comments=()):
    lines = [f"* {comment}" for comment in comments]
    lines += [f".param {name}={value:.2f}" for name, value in params(genes).items()]
    return "\n".join(lines) + "\n"


def read_sizes(path):
    written = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() != ".param" or len(words) != 2 or words[1].count("=") != 1:
                raise ValueError(f"unexpected line in {path}: {line.strip()}")
            name, value = words[1].split("=")
            written[name] = float(value)
    if set(written) != set(PARAMS):
        raise ValueError(f"{path} holds {sorted(written)}, expected {sorted(PARAMS)}")
    return written
