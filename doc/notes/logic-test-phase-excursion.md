# Phase excursion at the start of a self-test

The first self-test sequence started the tone by a restart from mode 0 to mode 2 and searched for A* from the top bit, so its first trial had an amplitude code of 2048. Around the plant of the logic bench with its default parameters at N = 6, the phase error at the phase detector reached about 1.97 ns while the tone started and 1.45 ns during the first trial at 2.5 MHz. The falling edge of `ref_clk` that captures `late` and the gate bit lies 2 ns from the rising edge, and the pairing needs every `fb` edge at least 0.9 ns from it. The jump of the mean divide ratio from N to N + 1/2 is a frequency step for the loop, and an amplitude of 0.25 is about ten times A* at N = 6.

The sequencer now ramps the mean ratio in eight steps of 1/16 with requests that keep the modulator running, and the modulator's held request takes the fraction and a change between modes 1 and 2 for this. The search for A* doubles the amplitude from 16 codes until a reading crosses and then halves the bracket, so no trial after the first exceeds twice A*. In a replay of the logic bench's self-test and trim at N = 6, the least spacing between an `fb` edge and a falling edge of `ref_clk` rose to 1.05 ns. In the logic bench's self-test at N = 12 the readings came to 0.92 to 0.97 of the model's A*, and the fit read 10.25 MHz against the model's 11.03 MHz.

The ramp and the search do not remove a second error in gated cycles. A gated cycle keeps up to the gate limit of quantisation error (38 ps at N = 6 with 1/16 VCO cycle), and the phase error at the sampler also holds the loop's response to the quantisation errors of earlier edges, which the gate bit does not see. Both bring a reading's crossing forward, more so at wider loop settings. The `gate` field of `AMPLITUDE_BITS` now narrows the gate to 1/32, 1/64 or 1/128 VCO cycle, with 1/16 kept at reset. In the logic bench's case that reads A* at 5 MHz against the trim code at N = 6 (its trim registers, a window of 96 cycles and a count threshold of 5), the 1/16 gate read 0.0186, 0.0195 and 0.0039 at codes 2, 6 and 10, against the linear model's 0.0200, 0.0271 and 0.0359. The 1/32 gate read 0.0225, 0.0312 and 0.0361. Which gate, window and threshold the product uses is for the model to set.
