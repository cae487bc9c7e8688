`timescale 1ns/1ps

// hand-worked answers for the logic bench's expected-outcome functions
module logic_check_known;
  import logic_check::*;

  int wrong = 0;
  int checks = 0;

  task automatic expect_int(input string what, input int seen, input int want);
    checks++;
    if (seen != want) begin
      wrong++;
      $display("wrong: %s gives %0d, expected %0d", what, seen, want);
    end
  endtask

  initial begin
    // flag high from 31 down to 12, low at 11
    expect_int("reads, low at 11", reads_made(32'hFFFF_F000), 21);
    expect_int("fails, low at 11", search_fails(32'hFFFF_F000), 0);
    expect_int("code, low at 11, margin 0", search_code(32'hFFFF_F000, 0), 12);
    expect_int("code, low at 11, margin 3", search_code(32'hFFFF_F000, 3), 15);
    expect_int("code, low at 11, margin 19", search_code(32'hFFFF_F000, 19), 31);
    expect_int("code, low at 11, margin 20", search_code(32'hFFFF_F000, 20), 31);
    expect_int("cycles, 21 reads, settle 100", cycles_to_done(21, 100), 2142);

    // the search stops at the first low read, whatever is below it
    expect_int("reads, low at 19 only", reads_made(32'hFFF7_FFFF), 13);
    expect_int("code, low at 19 only, margin 1", search_code(32'hFFF7_FFFF, 1), 21);

    // code 0 read high, and read low
    expect_int("reads, all high", reads_made(32'hFFFF_FFFF), 32);
    expect_int("code, all high, margin 5", search_code(32'hFFFF_FFFF, 5), 5);
    expect_int("code, all high, margin 31", search_code(32'hFFFF_FFFF, 31), 31);
    expect_int("code, low at 0, margin 0", search_code(32'hFFFF_FFFE, 0), 1);

    // full scale only, and not even that
    expect_int("code, high at 31 only, margin 0", search_code(32'h8000_0000, 0), 31);
    expect_int("reads, high at 31 only", reads_made(32'h8000_0000), 2);
    expect_int("fails, low at 31", search_fails(32'h7FFF_FFFF), 1);
    expect_int("reads, low at 31", reads_made(32'h7FFF_FFFF), 1);
    expect_int("code, low at 31, margin 4", search_code(32'h7FFF_FFFF, 4), 31);
    expect_int("cycles, 1 read, settle 0", cycles_to_done(1, 0), 2);

    // hysteresis: rise 0.18 V, fall 0.12 V
    expect_int("flag at 0.15 V from low", flag_after(0.15, 0.18, 0.12, 1'b0), 0);
    expect_int("flag at 0.15 V from high", flag_after(0.15, 0.18, 0.12, 1'b1), 1);
    expect_int("flag at 0.20 V from low", flag_after(0.20, 0.18, 0.12, 1'b0), 1);
    expect_int("flag at 0.10 V from high", flag_after(0.10, 0.18, 0.12, 1'b1), 0);

    $display("logic_check: %0d of %0d checks wrong", wrong, checks);
    $finish;
  end

endmodule
