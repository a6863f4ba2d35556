# Variants of the chopped benches

"""Write the variant decks of the chop and fft benches that signoff/chopped_study.toml runs.

Run it from the project's root after make has built build/bench/, then run the variants
with signoff sim, for example:

    python3 scripts/chopped_study.py
    signoff sim signoff/chopped_study.toml chop_fine fft_fine --corner tt --samples 0

CI runs neither.
"""

import sys
from pathlib import Path

BENCHES = Path("build/bench")
STUDY = Path("build/study")

# name: (bench, [(line in the built deck, its replacement)])
VARIANTS = {
    "chop_fine": ("chop", [(".param t_max = 20n", ".param t_max = 2n")]),
    "chop_long": ("chop", [(".param n_settle = 3", ".param n_settle = 10")]),
    "chop_rc": ("chop", [("GND chopamp_c", "GND chopamp")]),
    "fft_fine": ("fft", [(".param t_step = 50n", ".param t_step = 5n")]),
    "fft_long": ("fft", [(".param t_start = {10 * t_period}", ".param t_start = {30 * t_period}")]),
    "fft_rc": ("fft", [("GND chopamp_c", "GND chopamp")]),
    "fft_fourier": ("fft", [("wrdata fft.txt v(clk) v(inp) v(inn) v(outp) v(outn)",
                             "wrdata fft.txt v(clk) v(inp) v(inn) v(outp) v(outn)\n"
                             "let vout = v(outp) - v(outn)\nset nfreqs = 19\nset fourgridsize = 4000\n"
                             "fourier 5k vout")]),
}


def variant(text, changes, name):
    """The deck with each listed line replaced, or an error naming a line that is not there once."""
    for old, new in changes:
        count = text.count(old)
        if count != 1:
            raise SystemExit(f"{name}: the built deck holds {count!r} copies of {old!r}, not one")
        text = text.replace(old, new)
    return text


def main():
    STUDY.mkdir(parents=True, exist_ok=True)
    for name, (bench, changes) in VARIANTS.items():
        source = BENCHES / f"{bench}.spice"
        if not source.is_file():
            raise SystemExit(f"{source} is missing; run make first")
        (STUDY / f"{name}.spice").write_text(variant(source.read_text(), changes, name))
        print(f"wrote {STUDY / name}.spice from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
