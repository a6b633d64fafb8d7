# Model bench time-out under the run's load

The model bench's time-out was cut to 27 minutes, twice its slowest time measured on a machine
shared by a few runs. In the clean-clone run on a21fdac, signoff ran the model bench at three
corners beside the spur bench's five mismatch samples and the loop bench, with a load near 15 on
8 cores. The model bench then took 1501 and 1449 s at tt and ss, and at ff it had not finished
after 27 minutes. That voided the jitter, ripple, bandwidth and peaking rows at ff. Because
jitter then failed without any fault, signoff could not judge the planted filter fault.

The time-out is back at 60 minutes. `signoff sim` of the model bench at ff on the same code took
1048 s and met every model row. Set a bench's time-out from its time inside a whole run, not
from a run beside a few others.
