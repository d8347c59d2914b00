Phases settling test passed by a slewing loop
=============================================

The phases bench judged a seed settled when vtail's means over the last two 5 ns windows of a 14 ns
part agreed within 2 mV. The test was made for the first amplitude pump, whose 2.5 mV/ns slew moved
vtail over 10 mV in one window. With the two-speed pump, which runs at its 0.25 mV/ns hold slew
once its start mode is over, a loop still slewing moves vtail 1.25 mV between the windows and passed.
Every seed starts from the nominal design's settled state, whose pump is in hold, while a seed's own
level lies several mV away, so at tt and ss the bench read seeds still on their way (clean-clone CI
run of commit 425aef0: nominal vtail 0.493 V with 246 mV of amplitude), and at ff seeds ran part
after part without reaching the test and the bench passed its 45-minute limit.

Each settling run now starts with the pump's start mode armed again (blanking over, neither decision
seen), so vtail slews at the start slew to the seed's own level and the start mode ends only once
the comparator has decided both ways, which happens on either side of that level. A part counts as
settled only once the start mode is over and the old window test passes. The parts are capped at
five (70 ns) so that a seed which does not settle is named in the table instead of holding up CI.
