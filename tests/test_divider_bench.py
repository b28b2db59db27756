"""Divider bench word source"""

import pytest
from script_module import load_script

divider = load_script("benches/divider.py", "divider_bench")


def launched(sequence, edges):
    """Words on the rings' outputs after each fb edge, shifting as the flip-flops do."""
    rings = [divider.ring_states(sequence, bit) for bit in (3, 2, 1, 0)]
    words = []
    for _ in range(edges):
        word = 0
        for ring in rings:
            word = 2 * word + ring[0]
        words.append(word)

        # Shift every stage from the one before it
        for ring in rings:
            ring[:] = [ring[-1]] + ring[:-1]
    return words


@pytest.mark.parametrize("label", ["top", "slow"])
def test_rings_launch_the_sequence_in_order(label):
    sequence = divider.SEQUENCES[label]
    print(f"checking the {label} rings over two passes")
    assert launched(sequence, 2 * len(sequence)) == sequence * 2


def test_rings_follow_a_reversed_sequence():
    sequence = list(reversed(divider.SEQUENCES["top"]))
    assert launched(sequence, len(sequence)) == sequence


def test_top_sequence_holds_the_large_steps():
    sequence = divider.SEQUENCES["top"]
    steps = set(zip(sequence, sequence[1:] + sequence[:1]))
    for step in [(6, 12), (7, 13), (5, 12), (12, 6), (7, 8), (8, 5), (15, 4)]:
        assert step in steps, f"step {step} is missing"


def test_budget_covers_every_pass():
    for label, sequence in divider.SEQUENCES.items():
        least = divider.PASSES[label] * sum(sequence) + sum(sequence[: divider.SKIP])
        assert divider.budget(label) >= least + max(sequence)
    assert divider.budget("top") > 2 * divider.budget("slow")


def test_unknown_run_fails():
    with pytest.raises(KeyError):
        divider.budget("middle")
