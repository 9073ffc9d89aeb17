# The dissertation's figures

The pulse generator's energy per pulse and the centre of its spectrum are compared with two figures of "Ultra-wideband impulse generator in CMOS technology". Both figures are recomputed here from the text of the dissertation, and `tests/test_study.py` checks each recomputation. The test needs Python 3 and numpy, but no simulator, and runs in well under a second:

    python3 -m unittest tests.test_study -v

## Energy per pulse

Section 7.1.2 of the dissertation reports an average power of 478 µW for the pulse generator in 0.13 µm UMC technology, which it turns into 4.78 pJ per pulse at a PRF of 100 MHz. Table 7.1 in section 7.4 repeats 0.478 mW at 100 MHz. The division itself is right. Note that this generator was simulated only as a schematic with real device models, so no post-layout figure exists for it.

The pulse rate behind the figure is lower than 100 MHz. Section 7.1.2 drives the circuit with an alternating stream of zeros and ones (...010101010...) "of frequency 100 MHz" over a 1 µs transient and measures the PSD as in chapter 5. It gives no bit time of its own. Section 5.2 describes the same stream in full: a square wave of 50 % duty cycle with a 20 ns period, 10 ns high, 100 ps edges, written as ...010101010... with 10 ns bits (PRF = 100 MHz). The dissertation thus uses PRF for the bit rate of the data, and the input of section 7.1.2 is read here as the same 20 ns square wave. Read on its own, "of frequency 100 MHz" could also mean a 10 ns square wave, which would leave 4.78 pJ correct, but section 5.2 ties the same words to 10 ns bits.

The glitch generator of section 7.1.1 is an edge detector. Its NAND gate sees the input and a delayed, inverted copy of it, and its output falls only while both are high, which happens once after every rising edge. One pulse is fired in every 20 ns period, so the generator ran at 50 MHz and spent 9.56 pJ per pulse.

| Reading | Pulse rate | Energy per pulse |
|---|---|---|
| As reported | 100 MHz | 4.78 pJ |
| At the rate of the test signal | 50 MHz | 9.56 pJ |

`pg_glitch` fires on each falling edge of `din`, and in steady state the benches drive `din` with a 10 ns period, so the pulse generator fires one pulse every 10 ns. When you compare its energy per pulse with the dissertation, use 9.56 pJ. A square wave has exactly one edge of each kind per period, so the edge that a detector uses does not change the rate.

### How the test checks it

`EnergyPerPulseTest` builds the bit stream from the pattern `01` repeated over a whole number of periods with 10 ns bits. It finds every falling edge, with the last bit wrapping round to the first, and divides the number of edges by the length of the stream. The rate is not typed in anywhere. The same code gives 50 MHz for any number of periods and for rising edges, 25 MHz for `0011`, and 100 MHz for the `din` of the glitch bench (5 ns high, 5 ns low). An empty or non-binary pattern, zero periods, a zero, negative or NaN bit time, a stream without edges, a negative power and a zero rate each raise an error.

## Centre frequency of a Gaussian derivative

Section 2.4 writes the Gaussian pulse as p0(t) = A/(√(2π)σ) exp(−t²/2σ²) (equation 2.7) and builds the higher derivatives with the recursion of equation 2.10. The Fourier transform of the n-th derivative is X_n(f) = A(2πf)^n exp(−(2πfσ)²/2) (equation 2.12), and the centre frequency is fc = √n/(2πσ) (equation 2.13). Equation 2.10 writes G for the two lower derivatives on its right-hand side, which are the p_G of the left-hand side.

To derive fc, take the logarithm of |X_n|, which is n ln f − (2πσf)²/2 plus a constant. Its derivative, n/f − (2πσ)²f, falls through zero once, at f = √n/(2πσ), and that is where |X_n| is greatest. The PSD of equation 2.11 is proportional to |X_n|², so it peaks at the same frequency. The formula holds for the Gaussian written with 2σ² in the exponent, as in equation 2.7. If you write it as exp(−t²/σ²), its spread is σ/√2 and the peak moves up by √2.

For the fifth derivative and σ = 51 ps the formula gives 6.978 GHz.

Section 2.4 names the fifth derivative as the best choice for the indoor and outdoor masks, and sections 5.2 and 7.1.2 describe their simulated outputs as shaped like it. The dissertation gives no value of σ anywhere, so the 51 ps used here is not taken from it. For comparison, the PSD maximum at 7.66 GHz reported in section 7.1.2 would need σ = 46.5 ps for a fifth derivative. The end of section 2.4 also gives fc = 1/T for the period T of the pulse's oscillation, which is a separate rule of thumb and not equation 2.13.

### How the test checks it

`CentreFrequencyTest` builds the n-th derivative from the recursion of equation 2.10 with A = 1. It places the pulse at the middle of a 10 ns period (one pulse of a train at 100 MHz) and samples the period every 1 ps. The DFT of the 10,000 samples, divided by their number, gives the Fourier coefficients c_k of the train at k × 100 MHz. The greatest line is refined by a parabola through it and its two neighbours in dB, and the peak must lie within 50 MHz of the formula. The greatest line alone can be up to 50 MHz away from the true peak, so the refinement is needed. The tolerance lies far inside a slip of √2 (4.93 GHz or 9.87 GHz) or of 2. The test also compares |c_k| × 10 ns with |X_n(k × 100 MHz)| of equation 2.12 on every line above 10⁻⁶ of the greatest.

| n | Formula | Greatest line | Refined peak | Difference | Worst line against equation 2.12 |
|---|---|---|---|---|---|
| 1 | 3.1207 GHz | 3.1 GHz | 3.1212 GHz | +0.47 MHz | 1.4 × 10⁻¹¹ |
| 2 | 4.4133 GHz | 4.4 GHz | 4.4137 GHz | +0.36 MHz | 1.2 × 10⁻¹⁰ |
| 5 | 6.9781 GHz | 7.0 GHz | 6.9783 GHz | +0.20 MHz | 8.9 × 10⁻¹¹ |

A train with a different σ is checked against the formula at 51 ps, and must fail whenever its peak lies more than 50 MHz away. The formula at 56 ps against the train at 51 ps fails as well.

| Train | Peak | Offset from the formula at 51 ps | Check |
|---|---|---|---|
| σ = 50.55 ps | 7.0403 GHz | +62.2 MHz | fails |
| σ = 50.70 ps | 7.0196 GHz | +41.5 MHz | passes |
| σ = 51.30 ps | 6.9374 GHz | −40.7 MHz | passes |
| σ = 51.45 ps | 6.9173 GHz | −60.8 MHz | fails |
| σ = 56 ps | 6.3551 GHz | −622.9 MHz | fails |
| exp(−t²/σ²) with σ = 51 ps | 9.8686 GHz | +2,890 MHz | fails |

A negative, zero or NaN σ, an order of 0, a negative or fractional order, empty samples, a NaN sample, a step that does not divide the period, and a spectrum of unequal lengths, uneven spacing, or with its greatest line at an edge or next to a zero line each raise an error. The peak finder picks the greater of two peaks in either order.

## Test output

The progress lines of the last run, in the order that unittest runs the tests, were:

    n = 5, sigma = 51 ps: greatest line 7.0 GHz, refined peak 6.9783 GHz, formula 6.9781 GHz, difference +0.20 MHz
    sqrt(5) / (2 pi 51 ps) = 6.9781 GHz
    garbled orders, sigmas, samples and spectra
    n = 1: 176 lines, |c_k| T against |X_n| within 1.4e-11
    n = 2: 185 lines, |c_k| T against |X_n| within 1.2e-10
    n = 5: 203 lines, |c_k| T against |X_n| within 8.9e-11
    n = 1: peak 3.1212 GHz, formula 3.1207 GHz, difference +0.47 MHz
    n = 2: peak 4.4137 GHz, formula 4.4133 GHz, difference +0.36 MHz
    n = 5: peak 6.9783 GHz, formula 6.9781 GHz, difference +0.20 MHz
    exp(-t^2 / sigma^2) at 51 ps peaks at 9.8686 GHz
    train at 56 ps peaks at 6.3551 GHz, -622.9 MHz from the 51 ps formula
    train at 50.55 ps peaks at 7.0403 GHz, +62.2 MHz from the 51 ps formula
    train at 50.70 ps peaks at 7.0196 GHz, +41.5 MHz from the 51 ps formula
    train at 51.30 ps peaks at 6.9374 GHz, -40.7 MHz from the 51 ps formula
    train at 51.45 ps peaks at 6.9173 GHz, -60.8 MHz from the 51 ps formula
    din 5 ns high, 5 ns low: 100.000 MHz
    0101 at 10 ns a bit, 3 periods: falling edges at 0, 20, 40 ns, rising at 10, 30, 50 ns
    garbled patterns, bit times, powers and rates
    478 uW at 100 MHz: 4.780 pJ per pulse
    0101 at 10 ns a bit, 50 periods: 50.000 MHz of falling edges, 9.560 pJ per pulse

All 17 tests passed in 0.016 s.
