// cycles until a signal reaches a level, or the limit
`define WAIT_FOR(signal, level, limit) \
  begin \
    cycles = 0; \
    while ((signal) !== (level) && cycles < (limit)) begin \
      @(posedge reference); \
      #1; \
      cycles++; \
    end \
  end
