import itertools
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
BOOSTED = {"gate", "boot_top", "pull"}
PORTS = {"v(in)": "in", "v(top)": "out", "v(vdd)": "vdd", "v(sample)": "sample", "v(sample_b)": "sample_b"}


def device_pairs():
    """Terminal pairs of every device in the sampler, and those of devices on boosted nodes."""
    every, boosted = set(), set()
    for line in (ROOT / "circuit/sampler.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        nodes = set(words[1:words.index(model)])
        pairs = {frozenset(pair) for pair in itertools.combinations(sorted(nodes), 2)} - {frozenset({"vdd", "vss"})}
        every |= pairs
        if nodes & BOOSTED:
            boosted |= pairs
    return every, boosted


def bench_pairs():
    """The pairs that the sampler bench checks, in its order."""
    text = (ROOT / "bench/sampler.spice").read_text()
    pairs = []
    for expression in re.findall(r"^\s*let pair\[\d+\] = vecmax\(abs\((.*)\) \* mask\)$", text, re.MULTILINE):
        nodes = re.findall(r"v\([\w.]+\)", expression)
        names = {PORTS.get(node, node[len("v(xdut."):-1]) for node in nodes}
        if len(nodes) == 1:
            names.add("vss")
        pairs.append(frozenset(names))
    boosted = int(re.search(r"^\s*let boost_pair = pair\[0,(\d+)\]$", text, re.MULTILINE)[1]) + 1
    return pairs, boosted


def test_bench_checks_every_device_pair():
    every, boosted = device_pairs()
    pairs, count = bench_pairs()
    print(f"sampler devices give {len(every)} pairs, the bench checks {len(pairs)}")
    assert set(pairs) == every
    assert len(pairs) == len(set(pairs))
    print(f"boosted devices give {len(boosted)} pairs, the bench takes the first {count}")
    assert set(pairs[:count]) == boosted


def test_bench_checks_each_span_of_the_input():
    text = (ROOT / "bench/sampler.spice").read_text()
    spans = re.search(r"^foreach span (.*)$", text, re.MULTILINE)[1].split()
    print(f"sampler bench takes the pairs over the spans {spans}")
    assert spans == ["in_range", "high", "low"]
    for span in spans:
        assert re.search(rf"^let span_{span} = ", text, re.MULTILINE)
