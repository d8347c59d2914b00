Feedback counter unknown after a reset held from time zero
==========================================================

The first sequence test held rst_n low from time zero. Every search then ended in band 15 with the
feedback count unknown, although the reference-domain flip-flops were cleared.

Cause: in simulation an asynchronous reset acts on its falling edge or on a clock edge. rst_n low
from time zero has no falling edge, and fb does not run during reset, so the feedback counter's
flip-flops were never cleared and the count stayed unknown once fb started.

Fix: the tests start with rst_n high and assert it after time zero, as a power-on reset does. The
reset test asserts it so as well, and counts any unknown state bit, the feedback counter's
included, while reset is held and after its release.
