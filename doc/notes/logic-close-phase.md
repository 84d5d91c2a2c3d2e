# Calibration: closing the loop at an arbitrary phase

In the logic bench at a quarter of the nominal loop gain (G = 0.05), the loop closed at the safe gains right after code search did not leave saturation within the 4096-cycle limit, and calibration failed in step 3. After the open-loop search the divided edge lies anywhere within half a reference period of the reference edge, here 1.4 ns, and with the TDC saturated the loop pulls in as a bang-bang loop whose swing shrank by only about 170 ps a half period, each half period some 800 cycles long. The sequencer now holds the DCR half a column under the code found until the divided edge passes through the TDC's range, nudging it by a column towards the nearer crossing after 512 cycles, and closes the loop there. The same case then locks with a gain error of −1.7 %.
