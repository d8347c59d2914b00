Register write lost after the reset's release
=============================================

When the reset's release was first synchronised to the reference for the whole control, the
register block stayed in reset for two rising edges after rst_n rose. The band search test wrote
the ratio on the first edge after the release, the write was dropped, and every search ran at the
reset ratio of 16. A start written then was lost the same way.

Cause: a write is sampled on one edge only, and the register block was still held on that edge.

Fix: the register block takes rst_n directly. Its flip-flops keep their value unless written, so
the unsynchronised release cannot upset them. The start bit stays pending until the sequencer,
which keeps the synchronised release, has left its idle state.
