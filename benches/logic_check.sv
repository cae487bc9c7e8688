`timescale 1ns/1ps

// expected outcome of a drive-margin search. high[c] is the flag that the read at code c
// would see, and the reads run from code 31 down to the first low one.
package logic_check;

  // the detector has hysteresis, so the threshold that matters depends on the flag's state
  function automatic logic flag_after(input real amplitude, input real rise, input real fall,
                                      input logic was_high);
    return was_high ? (amplitude > fall) : (amplitude > rise);
  endfunction

  function automatic int reads_made(input logic [31:0] high);
    for (int c = 31; c >= 0; c--)
      if (!high[c]) return 32 - c;
    return 32;
  endfunction

  function automatic logic search_fails(input logic [31:0] high);
    return !high[31];
  endfunction

  function automatic int search_code(input logic [31:0] high, input int margin);
    int reads, lowest;
    if (!high[31]) return 31;
    reads = reads_made(high);
    lowest = (reads == 32 && high[0]) ? 0 : 33 - reads;
    return (lowest + margin > 31) ? 31 : lowest + margin;
  endfunction

  // each read takes the settle count and the synchroniser's two cycles
  function automatic int cycles_to_done(input int reads, input int settle);
    return reads * (settle + 2);
  endfunction

endpackage
