# Eye refused a clean RC eye

Symptom: eye() raised "open at the edge of the UI" on a PRBS7 through a 33 ps RC pole, a clean eye about 0.98 UI wide.

Cause: phases were searched only inside the UI that starts at start. Even with start on the mean crossing, the earliest crossings of the next edge fell after the last grid point, so the open region touched the end of the window and looked cut off.

Fix: the search now runs from half a UI before to half a UI after each UI, with every sample still labelled by the bit of its own UI. The region then ends at real crossings as long as start is within half a UI of the bit boundary. The RC case is a test in tests/test_measure.py.
