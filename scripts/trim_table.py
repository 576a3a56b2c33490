#!/usr/bin/env python3
"""Write the sequencer's trim table from the model's trim searches at every corner."""

import argparse
import math
import pathlib
import re
import sys

WORDS = 32
SUMS = 63
# One sum step is half a cal step of a quarter LSB.
HALF_STEP_LSB = 0.125
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NAMES = ["prebias", "dies", "first_seed", "transistor_cal_a", "transistor_cal_b", "model_cal_a", "model_cal_b"]


def read_searches(path):
    """Settings, the nominal die's bridge error at every word, and the dies of every sum and word."""
    values, rows = {}, {}
    corner = None
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        where = f"{path}:{number}"
        match = LINE.match(line)
        if match:
            name, text = match.groups()
            if name in values or (name == "corner" and corner is not None):
                raise ValueError(f"{where}: {name} given twice")
            if name == "corner":
                corner = text
            else:
                values[name] = number_of(text, where)
            continue
        fields = line.split()
        if len(fields) != 6:
            raise ValueError(f"{where}: neither 'name = value' nor 'sum word dies mean least greatest'")
        try:
            total, word, count = (int(field) for field in fields[:3])
        except ValueError:
            raise ValueError(f"{where}: sum, word and dies must be whole numbers") from None
        mean, least, greatest = (number_of(field, where) for field in fields[3:])
        if not (0 <= total <= SUMS and 0 <= word < WORDS and count > 0 and least <= mean <= greatest):
            raise ValueError(f"{where}: sum, word, count or residuals out of order")
        if (total, word) in rows:
            raise ValueError(f"{where}: sum {total} word {word} given twice")
        rows[(total, word)] = (count, mean, least, greatest)
    return check_searches(path, corner, values, rows)


def number_of(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


def check_searches(path, corner, values, rows):
    missing = [name for name in NAMES + [f"nominal_e_t{t}" for t in range(WORDS)] if name not in values]
    if corner is None:
        missing.insert(0, "corner")
    if missing:
        raise ValueError(f"{path}: missing: " + ", ".join(missing))
    codes = {name: values[name] for name in NAMES}
    for name, value in codes.items():
        if value != int(value) or value < 0:
            raise ValueError(f"{path}: {name} = {value} is not a whole number")
    sums = {}
    for (total, word), (count, *_) in rows.items():
        sums.setdefault(total, set()).add(count)
    for total, counts in sums.items():
        if len(counts) != 1 or sum(1 for key in rows if key[0] == total) != WORDS:
            raise ValueError(f"{path}: sum {total} lacks a word or counts its dies twice over")
    if sum(counts.pop() for counts in sums.values()) != codes["dies"]:
        raise ValueError(f"{path}: the sums do not add up to {int(codes['dies'])} dies")
    return {"corner": corner, **{name: int(value) for name, value in codes.items()},
            "nominal": [values[f"nominal_e_t{t}"] for t in range(WORDS)], "rows": rows}


def worst_of(row):
    return max(abs(row[2]), abs(row[3]))


def build_table(corners):
    """Pre-bias, the word of every sum, and each corner's predicted residual.

    A sum that some die reaches takes the word with the least sum of two figures over the corners
    that reach it: the largest |mean| and the largest worst residual of its dies. At a corner whose
    transistor trim lands on this sum, the nominal die counts as one more of its dies.

    A sum that no die reaches comes from a die whose bridge error is far from the spread that was
    searched, so it takes the word for the error of the search alone: each corner's mean untrimmed
    error at its mean sum, moved by half a cal step for every sum away from there, then removed on
    the nominal die's curve with the least largest miss over the corners. The words of the edge
    sums are no base for this, because noise pulls each reached sum towards its corner's mean.
    """
    if not corners:
        raise ValueError("no corner searches given")
    prebiases = {corner["prebias"] for corner in corners}
    if len(prebiases) != 1:
        raise ValueError(f"the searches ran with different pre-biases {sorted(prebiases)}")
    names = [corner["corner"] for corner in corners]
    if len(set(names)) != len(names):
        raise ValueError("a corner is given twice")

    def cost(total, word):
        means, worsts = [], []
        for corner in corners:
            row = corner["rows"].get((total, word))
            if row is None:
                continue
            means.append(abs(row[1]))
            worsts.append(worst_of(row))
            if total == corner["transistor_cal_a"] + corner["transistor_cal_b"]:
                worsts.append(abs(corner["nominal"][word]))
        return max(means) + max(worsts)

    reached = sorted({total for corner in corners for total, _ in corner["rows"]})
    words = [None] * (SUMS + 1)
    for total in reached:
        words[total] = min(range(WORDS), key=lambda word: cost(total, word))

    centres = [centre(corner) for corner in corners]
    for total in range(SUMS + 1):
        if words[total] is not None:
            continue

        def miss(word):
            return max(abs(mean_sum_error + (total - mean_sum) * HALF_STEP_LSB
                           + corner["nominal"][word] - corner["nominal"][0])
                       for corner, (mean_sum, mean_sum_error) in zip(corners, centres))

        words[total] = min(range(WORDS), key=miss)
    return prebiases.pop(), words, [predict(corner, words) for corner in corners]


def centre(corner):
    """Mean sum and mean untrimmed bridge error of a corner's searched dies."""
    dies = total_sum = total_error = 0.0
    for (total, word), row in corner["rows"].items():
        if word == 0:
            dies += row[0]
            total_sum += row[0] * total
            total_error += row[0] * row[1]
    return total_sum / dies, total_error / dies


def predict(corner, words):
    """Mean and worst residual of a corner's searched dies under the table, and its transistor trim's word."""
    dies = total_mean = worst = 0.0
    for (total, word), row in corner["rows"].items():
        if word == words[total]:
            dies += row[0]
            total_mean += row[0] * row[1]
            worst = max(worst, worst_of(row))
    transistor_sum = corner["transistor_cal_a"] + corner["transistor_cal_b"]
    transistor_word = words[min(transistor_sum, SUMS)]
    return {"corner": corner["corner"], "mean": total_mean / dies, "worst": worst,
            "transistor_sum": transistor_sum, "transistor_word": transistor_word,
            "nominal_residual": corner["nominal"][transistor_word]}


def render(prebias, words, script, sources):
    inputs = sources[0] if len(sources) == 1 else ", ".join(sources[:-1]) + " and " + sources[-1]
    lines = [f"// Generated by {script} from {inputs}; do not edit.",
             f"localparam logic [4:0] PREBIAS = 5'd{prebias};",
             "",
             "function automatic logic [4:0] trim_word(input logic [5:0] sum);",
             "  case (sum)"]
    lines += [f"    6'd{total}: trim_word = 5'd{words[total]};" for total in range(SUMS)]
    lines += [f"    default: trim_word = 5'd{words[SUMS]};",
              "  endcase",
              "endfunction",
              ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=pathlib.Path, help="SystemVerilog include to write")
    parser.add_argument("--searches", type=pathlib.Path, nargs="+", required=True,
                        help="trim searches, one file for each corner")
    args = parser.parse_args(argv)
    try:
        if len(set(args.searches)) != len(args.searches):
            raise ValueError("a searches file is given twice")
        corners = [read_searches(path) for path in args.searches]
        prebias, words, predicted = build_table(corners)
    except (OSError, ValueError) as error:
        print(f"trim_table: {error}", file=sys.stderr)
        return 1
    args.output.write_text(render(prebias, words, "scripts/trim_table.py", [path.as_posix() for path in args.searches]))
    for figures in predicted:
        print(f"{figures['corner']}: predicted residual mean {figures['mean']:+.3f} LSB, worst {figures['worst']:.3f} LSB; "
              f"transistor sum {figures['transistor_sum']} takes word {figures['transistor_word']}, "
              f"where the nominal die leaves {figures['nominal_residual']:+.3f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
