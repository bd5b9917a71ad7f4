# loop bench: 13-17 minutes a corner, half of CI's bench time

**Run.** `benches/model.py --loop --local CORNER` at tt, slow and fast on the extracted
bank (design runs). The machine's load average was 9-13 on its eight cores while these
runs were made, so a wall time compares only with one made beside it, and the CPU time
is given where it was recorded.

**Cause.** The transistor deck is 95 % of the bench. It takes 87,744 time points at tt,
every one at the 2.5 ps largest step (50 steps of the fastest tank cycle), at three
Newton iterations a point. 89 % of the transient's time goes into loading the devices
(354 PSP transistors and 55 rppd resistors, all through OSDI), 3.1 ms an
iteration, and only 7 % into the matrix. The 36 closed-loop cycles (147 ns) hold 68 % of
the points, so that no change to the 60 ns free run alone can cut the deck by 35 %.

**What was tried.** The rows at "tt (5 ns)" ran the first 5 ns of the loop deck alone.

| change | corner | loop / bench wall (s) | time points | figures, or why it was dropped |
|---|---|---|---|---|
| main's bench | tt | 1297 / 1358 | 87,744 | settle 9, model error 13.46 %, 27.906 mW, -42.6 ppm |
| KLU in place of Sparse 1.3 | tt (5 ns) | no faster | 2,028 | 6,139 iterations either way; the load, not the matrix, is the cost |
| reltol 2e-3 | tt (5 ns) | no faster | 2,028 | 6,100 against 6,139 iterations |
| save only what the deck reads | | | | already so: after the run the deck holds exactly its nine vectors |
| largest step 10 ps, 5 ps | tt (5 ns) | | 551, 1,030 | 2,115 and 3,542 iterations, 34 % and 58 % of the 2.5 ps deck's |
| free run in two decks | tt | 1158 / 1200 | | settle 37, model error 22.1 %, -6,717 ppm |
| largest step 5 ps everywhere, the old end | tt | 849 / 925 | 44,148 | settle 9, model error 13.67 %, 27.932 mW, -22.6 ppm |
| largest step 5 ps everywhere, stop after the last window | slow | 674 / 740 | 42,806 | 594 s of CPU; settle 9 against 17, model error 14.04 %, 21.879 mW, -66.5 ppm |
| main's bench, beside the next row | tt | 1068 / 1124 | 87,744 | the same figures; 936 s of CPU |
| stop after the last judged window | tt | 1035 / 1094 | 84,372 | the same figures to the last digit; 903 s of CPU |
| the same, `signoff sim signoff/coquel.toml loop --corner tt` | tt | 1024 / 1071 | | the same figures; every loop row met |
| stop after the last judged window | slow | 1497 / 1566 | 84,514 | settle 17, model error 13.38 %, 21.870 mW, -33.4 ppm |
| stop after the last judged window | fast | 1481 / 1578 | 84,356 | settle 9, model error 17.59 %, 34.903 mW, -49.9 ppm |
| free run of 50 ns, stop after the last window | fast | 988 / (preset reused) | 79,415 | settle 9, model error 19.56 % against 17.59 %, 34.903 mW, -43.1 ppm |

The two-deck free run ran its first 48 ns at a 10 ps largest step (135 s) and started the
loop deck from that run's state, every node of the PLL set by `.ic` at an instant where
the coil carries no voltage, with 12 ns of free run left at 2.5 ps. An `.ic` is met by an
operating point, in which the coil is a short, so the coil's current cannot be carried
over: the tank restarted from 0.1 V, ran at 8.3 GHz for 4 ns with the varactor wells held
at their swinging values, and vctrl fell to 0.53 V. The coarse run had also left vctrl
and the varactor gates 4-5 mV above the 2.5 ps run's at 48 ns. ngspice cannot change the
largest step of a run that is resumed, and a breakpoint cuts the integration order to 1
after it, so the free run's step cannot be raised inside the loop deck either.

A free run of 50 ns alone already moves the model error at fast by 2.0 points, as the
40 ns one tried before had moved it by 2.7, so the free run cannot be shortened without a
preset of its slow nodes that holds the tank's state.

A 5 ps largest step everywhere halves the points and kept tt within every tolerance, but
at slow it moved the whole lock trajectory up by 4-5 ps. The undershoot then stayed inside
20 ps (-18.3 ps at cycle 14 against -23.6 ps), so settle_cycles read 9 where the 2.5 ps
deck reads 17. The trapezoidal rule also runs the tank 0.34 % slower at 25 steps a cycle,
which the bench absorbs (the reference follows the settled oscillator, 243.8 MHz against
244.6 MHz at tt) but which moved vctrl_shift_mv from 0.07 to 4.3 mV at tt.

**Kept.** The deck keeps its 2.5 ps largest step and its 60 ns free run, and its control
block now stops the run 0.25 ns after the last judged window (half a period after the
36th reference edge) instead of at a fixed end, 1 ns and 38.4 nominal reference periods
after the free run. The run is about 8 ns shorter (3.8 % fewer points at tt), and every figure is
the same to the printed digit, because nothing that the bench reads lies past that point.
Run beside main's bench at tt, it took 3.0 % less wall time and 3.6 % less CPU time. The
slow and fast rows above are this deck, and their figures are CI's clean-clone figures (17 / 13.4 /
21.87 and 9 / 17.6 / 34.90). A cut of 35 % a corner needs the closed loop's own points to
become cheaper, which the 2.5 ps step forbids at slow, or fewer of them.
