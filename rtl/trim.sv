module trim (
    input  logic        TCLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        TEST,
    input  logic        START,
    input  logic [15:0] SETTLE,
    input  logic [4:0]  MARGIN,
    input  logic [15:0] HOLD,
    input  logic        OSC_OK,
    input  logic [4:0]  TRIM,
    input  logic        LOAD,
    output logic [4:0]  CODE,
    output logic        DONE,
    output logic        FAIL,
    output logic        BOOST
);

  typedef enum logic [1:0] {IDLE, SETTLING, READING} state_t;

  localparam logic [4:0] RESET_CODE = 5'd16;
  localparam logic [4:0] FULL_SCALE = 5'd31;
  localparam logic [1:0] LAST_REARM = 2'd3;

  state_t      state;
  logic [15:0] count;
  logic [4:0]  trimmed;
  logic [4:0]  lowest;
  logic        start_seen;
  logic        loaded;
  logic        flag_meta, flag_sync;
  logic        enable_catch, enable_meta, enable_sync;

  logic [15:0] held;
  logic [1:0]  rearms;
  logic        locked;
  logic        test_seen, boost_on;
  logic        flag_last, flag_earlier, enable_last;

  logic [5:0]  sum;
  logic [4:0]  result;
  logic        start_pulse;
  logic [15:0] held_next;
  logic        hold_met;
  logic        enable_rise;
  logic        flag_fall;

  // en low clears enable_catch at once, so a pulse shorter than a tclk period is still
  // seen. enable_catch then changes between edges, and two plain stages follow it, because
  // enable_sync steers the search and the boost and must change on tclk edges only
  always_ff @(posedge TCLK or negedge EN) begin
    if (!EN) enable_catch <= 1'b0;
    else     enable_catch <= 1'b1;
  end

  // osc_ok and en are asynchronous to tclk
  always_ff @(posedge TCLK or negedge RST_N) begin
    if (!RST_N) begin
      flag_meta   <= 1'b0;
      flag_sync   <= 1'b0;
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      flag_meta   <= OSC_OK;
      flag_sync   <= flag_meta;
      enable_meta <= enable_catch;
      enable_sync <= enable_meta;
    end
  end

  // the boost forces every bit high, so no bit of CODE glitches as it starts or ends
  assign CODE = trimmed | {5{BOOST}};

  // margin added with saturation at full scale
  assign sum = {1'b0, lowest} + {1'b0, MARGIN};
  assign result = sum[5] ? FULL_SCALE : sum[4:0];

  assign start_pulse = START && !start_seen;

  // HOLD is compared with the count, never loaded into it, so its pins reach one register
  // through logic and need few hold buffers
  assign held_next = held + 16'd1;
  assign hold_met = held_next >= HOLD;

  // the flag and en are synchronised separately, so the flag may be seen low one cycle
  // before en when en falls. a fall is acted on a cycle late, so that it then meets
  // enable_sync already low and does not count as a failed hand-over. a fall seen in test
  // mode is dropped, so code holds when test falls
  assign enable_rise = enable_sync && !enable_last;
  assign flag_fall = flag_earlier && !flag_last;

  // drive-margin search, test mode only. the flag is read one cycle after the count runs
  // out, so that the synchroniser's first stage sampled it SETTLE cycles after the code changed
  always_ff @(posedge TCLK or negedge RST_N) begin
    if (!RST_N) begin
      state      <= IDLE;
      trimmed    <= RESET_CODE;
      DONE       <= 1'b0;
      FAIL       <= 1'b0;
      count      <= '0;
      lowest     <= FULL_SCALE;
      start_seen <= 1'b0;
      loaded     <= 1'b0;
    end else begin
      start_seen <= START;
      loaded     <= 1'b0;

      case (state)
        IDLE: begin
          if (TEST && start_pulse) begin
            // with the oscillator off no code can be read, so the search ends at once as
            // failed and the last result is not left on DONE
            DONE <= 1'b1;
            FAIL <= 1'b1;
            if (enable_sync) begin
              state   <= SETTLING;
              trimmed <= FULL_SCALE;
              lowest  <= FULL_SCALE;
              count   <= SETTLE;
              DONE    <= 1'b0;
              FAIL    <= 1'b0;
            end
          end else if (!TEST && LOAD) begin
            trimmed <= TRIM;
            loaded  <= 1'b1;
          end
        end

        // code holds where it is if en or test falls mid-search. en falling ends the
        // search as failed, test falling leaves done and fail low
        SETTLING: begin
          if (!enable_sync) begin
            state <= IDLE;
            DONE  <= 1'b1;
            FAIL  <= 1'b1;
          end else if (!TEST) begin
            state <= IDLE;
          end else if (count != 0) begin
            count <= count - 16'd1;
          end else begin
            state <= READING;
          end
        end

        READING: begin
          if (!enable_sync) begin
            state <= IDLE;
            DONE  <= 1'b1;
            FAIL  <= 1'b1;
          end else if (!TEST) begin
            state <= IDLE;
          end else if (flag_sync) begin
            lowest <= trimmed;
            if (trimmed == 0) begin
              state   <= IDLE;
              trimmed <= MARGIN;
              DONE    <= 1'b1;
            end else begin
              state   <= SETTLING;
              trimmed <= trimmed - 5'd1;
              count   <= SETTLE;
            end
          end else if (trimmed == FULL_SCALE) begin
            state <= IDLE;
            DONE  <= 1'b1;
            FAIL  <= 1'b1;
          end else begin
            state   <= IDLE;
            trimmed <= result;
            DONE    <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // start-up boost, functional mode only: code 31 from en rising until the flag has been
  // high for HOLD cycles, re-armed when the flag falls after a hand-over. the re-arm count
  // clears only with en, test, a load or reset, so the loop always ends
  always_ff @(posedge TCLK or negedge RST_N) begin
    if (!RST_N) begin
      BOOST        <= 1'b0;
      locked       <= 1'b0;
      rearms       <= '0;
      held         <= '0;
      test_seen    <= 1'b0;
      boost_on     <= 1'b0;
      flag_last    <= 1'b0;
      flag_earlier <= 1'b0;
      enable_last  <= 1'b0;
    end else begin
      // test and the zero test of hold reach the boost through registers, for the same reason
      test_seen    <= TEST;
      boost_on     <= |HOLD;
      flag_last    <= flag_sync && !test_seen;
      flag_earlier <= flag_last && !test_seen;
      enable_last  <= enable_sync;

      if (test_seen || !enable_sync || !boost_on) begin
        BOOST  <= 1'b0;
        locked <= 1'b0;
        rearms <= '0;
        held   <= '0;
      end else if (enable_rise) begin
        BOOST <= 1'b1;
        held  <= '0;
      end else if (locked) begin
        // a load leaves the lock through a boost with the new trimmed code
        BOOST <= 1'b1;
        if (loaded) begin
          locked <= 1'b0;
          held   <= '0;
        end
      end else if (BOOST) begin
        if (!flag_sync) begin
          held <= '0;
        end else if (hold_met) begin
          BOOST <= 1'b0;
          held  <= '0;
        end else begin
          held <= held_next;
        end
      end else if (flag_fall) begin
        // the last re-arm holds code 31 until en rises again, a load or reset
        BOOST  <= 1'b1;
        held   <= '0;
        rearms <= rearms + 2'd1;
        if (rearms == LAST_REARM - 2'd1) locked <= 1'b1;
      end else begin
        held <= '0;
      end

      // a new trimmed code gets its own three tries
      if (loaded) rearms <= '0;
    end
  end

endmodule
