# The logic bench ran the CI over 30 minutes

With the clear phase in wta_decode, the logic bench took about 12 minutes in the fresh-clone CI run of commit 330485d, and its planted fault (index_short_loop) reruns the whole bench, so it took as long again after the other faults had finished. The run took 2112 s on 8 cores against the 30 minutes allowed. The bench simulates about 1.5 ms of the model, and each decision now waits for CLEAR and then its count. The model advanced in 1 ns Runge-Kutta steps.

Fix: the logic bench instantiates the model with STEP_NS = 4. Its fastest mode has a period near 50 ns (design note on the model), well inside the method's stable range at that step, and the bench judges the decoder, not the model's timing. Run standalone, the bench gave 0 failures at 4 ns in 202 s and at 2 ns in 388 s. The model rows keep 1 ns. The next fresh-clone run (commit 2dca9b8) took 1632 s.
