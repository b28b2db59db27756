# Retune to the previous N

In a first run of the logic around a simple behavioural loop in Icarus, every retune locked at the N written before it. The write to `TARGET` gave the sequencer its retune pulse in the same cycle as it loaded the register, so the sequencer read the old N from `target`. The register block now delays the pulse by one cycle, and the sequencer finds the new N in `target`.
