# Vco bench: time-out on a loaded machine

## 1. Failure

A whole `signoff run signoff/cutlo.toml --release` on a clone of commit cbb18d3 ran beside other simulations, with a load of about 11 on the 8-core machine. The vco bench was stopped by its 20-minute time-out at ss after 118 of its 128 points and at ff after 120, so every oscillator row read no value at those corners. The decks had not failed: each point's run was complete, and the runs were slower than alone by about four times.

## 2. Cause and change

The bench's 128 points take about 3 s of CPU each alone (331 s at tt on the extracted divider), and its time-out left 1.6 times that for wall time. A 2-core machine running two benches at once, or a machine shared with other work, can take longer than that. The bench's time-out is now 40 minutes. The number of points and the step are unchanged, so the figures are the same.
