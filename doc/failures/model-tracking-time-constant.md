# Model agreement missed at ss_hot with the 63 % tracking time

**What failed.** With every parameter taken from block runs, the model missed model_agreement at
ss_hot: 1.974 mV against the 1.5 mV limit, and the off-grid row read 1.781 mV. The model held
0.5 V at +1.760 mV where the transistors held +0.125 mV, and 4.25 V at -2.779 mV against -0.805 mV.
At tt and ff_hot the same model agreed within 0.143 and 0.223 mV.

**Run.** `signoff sim signoff/jacaranda.toml levels --corner ss_hot -j 1` and the same for
levels_offgrid, with tau_track_s taken as the 63 % time of the sample run's step from the pixel's
mid-edge.

**Cause.** The 63 % time holds the video's 2 ns edge and SW1's turn-on, and the step's tail is
faster than one exponential with that time constant. At ss_hot it was 3.9 to 4.3 ns, and 29 ns of
tracking then leaves 6e-4 of a 3.75 V step, 2.3 mV, on h. The sample run itself left 2e-5 to
1.3e-4 of the step at SW2's opening, 0.4 mV at most.

**Fix.** tau_track_s is now the time constant with which the model's 29 ns of tracking leaves the
remainder that the sample run measures at SW2's opening, after a step from the far level. A
remainder of the other sign (an overshoot, at tt between 1.4 and 3.5 V) leaves 1e-6 of the step.
From the same block-run logs the figures became 0.550 mV at ss_hot, 0.199 mV at tt and 0.226 mV
at ff_hot, and 0.406 and 0.107 mV off the grid at ss_hot and tt.
