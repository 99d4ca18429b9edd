# Step settling of the model against the transistors

## 1 Model

The model (sustz/model.py, bench `model`) closes Z(s) = Zf A / (1 + A + s CT Zf) with Zf = Rf / (1 + s Rf Cf). Rf, Cf, CT and A(s) come from the open-loop deck of the bench, which runs the extracted core with the bias, clamp and injector at the corner. A(s) has two poles and the lead zero of Rc and Cc:

A(s) = A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2))

A0 is |A| at 100 Hz. p1, z and p2 are a least-squares fit of the complex log of A from 100 Hz to 10 MHz. A fit without the zero cannot follow this amplifier, because above the zero A is flat at about 16 dB up to the loop crossover. That fit put p2 above 1 GHz at ss_hot, erred by 50 % in |Z| below 2 MHz and gave 2.8 dB of peaking and 26 % of overshoot, against 0.1 dB of peaking on the transistors.

## 2 Settling

The model's step is the inverse Laplace transform of Z(s)/s, taken by residues, for a 500 nA step. The transistors' step is the first light edge of the channel bench (`signoff sim signoff/sustz.toml channel --corner tt --samples 0`, and `--corner ss_hot`), read with `python3 -m sustz.model --channel channel.txt`. Settling is timed from the edge until OUT stays within 1 % of its step. The model figures come from `signoff sim signoff/sustz.toml model` at the same corners. Both runs simulate the extracted core.

The following table compares the two.

| Corner | Step, transistors (mV) | Settling, model (ns) | Settling, transistors (ns) | Overshoot, model (%) | Overshoot, transistors (%) |
|--------|------------------------|----------------------|----------------------------|----------------------|----------------------------|
| tt     | 101.8                  | 283                  | 402                        | 4.4                  | 5.3                        |
| ss_hot | 116.7                  | 324                  | 505                        | 3.1                  | 3.8                        |

The model settles 120 ns sooner at tt and 180 ns sooner at ss_hot, and its overshoot is about 1 point lower. The 10 kHz transimpedance agrees within 0.1 % at both corners, and |Z| within 1.5 % up to 2 MHz at ss_hot (model_zt.txt of the bench). Above that the model falls faster than the transistors (25 % low at 5 MHz at ss_hot), because the fitted p2 near 3 MHz stands in for the poles at B, G, A and OUT together.

## 3 Limits

The linear model stops holding in the following cases:

- Above about 5 MHz, where the pole at G (the bootstrapped load turning negative at B) and the OUT pole are not carried. These set the tail of the transistors' step, so the model's settling time is optimistic by 30 to 35 %.
- With a DC photocurrent, where MS carries I_S - Iph and the OUT pole gm(MS)/C(OUT) moves down. The model scales A by (I_S - Iph)/I_S and leaves the poles in place.
- Above the linear range. The model holds OUT at the highest level it reached, while the transistors dip by up to 184 mV just above the source current of S before the clamp's output hold takes over (overload bench, ff_cold).

At 1.62 V the model's DC transfer gives 33.1 % compression and 407 mV of swing at 3 uA at tt (transistor sweep of the same bench 38.6 % and 374 mV), and 34.0 % and 461 mV at ss_hot (transistors 37.2 % and 439 mV). The model takes I_S against the level of OUT from a sweep with S held off, which includes the MSS source leaving saturation, but it does not lower the top of OUT as Vsg(MS) falls with the current, so it is optimistic by 20 to 35 mV there.
