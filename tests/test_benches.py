from pathlib import Path


def test_no_bench_composes_measured_values():
    # ngspice's compose reads "$&a $&b" with b negative as a - |b|, which once
    # summed four negative triode margins into one figure
    for deck in sorted(Path("benches").glob("*.sp")):
        for number, line in enumerate(deck.read_text().splitlines(), 1):
            words = line.split()
            if words[:1] == ["compose"] and any(word.startswith("$&") for word in words):
                raise AssertionError(f"{deck}:{number}: compose of measured values")
