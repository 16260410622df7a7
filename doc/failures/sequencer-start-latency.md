# Sequencer frame reset one clock early

**Symptom.** The sequencer is meant to register a start and raise the frame reset on the next clock edge. The first RTL raised row_reset on the same clock edge that sampled start, so a column driven from it began its frame 100 ns earlier than its interface says, and every table time moved with it.

**Cause.** The frame counter's next state was decoded straight from start while idle, and the output registers take the decoder's value for that next state.

**Fix.** start now goes through its own register (launch), which is set only while idle, and the counter starts from that register. The frame reset rises one clock after the edge that sees start. The sequencer bench places its reference from that edge and fails on any output one clock off (`make sequencer`, CHECKS 1 to 5, 0 failures).
