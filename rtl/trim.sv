module trim (
    input  logic        TCLK,
    input  logic        RST_N,
    input  logic        TEST,
    input  logic        START,
    input  logic [15:0] SETTLE,
    input  logic [4:0]  MARGIN,
    input  logic        OSC_OK,
    input  logic [4:0]  TRIM,
    input  logic        LOAD,
    output logic [4:0]  CODE,
    output logic        DONE,
    output logic        FAIL
);

  typedef enum logic [1:0] {IDLE, SETTLING, READING} state_t;

  localparam logic [4:0] RESET_CODE = 5'd16;
  localparam logic [4:0] FULL_SCALE = 5'd31;

  state_t      state;
  logic [15:0] count;
  logic [4:0]  lowest;
  logic        start_seen;
  logic        flag_meta, flag_sync;

  logic [5:0]  sum;
  logic [4:0]  result;
  logic        start_pulse;

  // osc_ok comes from the analog comparator, asynchronous to tclk
  always_ff @(posedge TCLK or negedge RST_N) begin
    if (!RST_N) begin
      flag_meta <= 1'b0;
      flag_sync <= 1'b0;
    end else begin
      flag_meta <= OSC_OK;
      flag_sync <= flag_meta;
    end
  end

  // margin added with saturation at full scale
  assign sum = {1'b0, lowest} + {1'b0, MARGIN};
  assign result = sum[5] ? FULL_SCALE : sum[4:0];

  assign start_pulse = START && !start_seen;

  // the flag is read one cycle after the count runs out, so that the synchroniser's first
  // stage sampled it SETTLE cycles after the code changed
  always_ff @(posedge TCLK or negedge RST_N) begin
    if (!RST_N) begin
      state      <= IDLE;
      CODE       <= RESET_CODE;
      DONE       <= 1'b0;
      FAIL       <= 1'b0;
      count      <= '0;
      lowest     <= FULL_SCALE;
      start_seen <= 1'b0;
    end else begin
      start_seen <= START;

      case (state)
        IDLE: begin
          if (TEST && start_pulse) begin
            state  <= SETTLING;
            CODE   <= FULL_SCALE;
            lowest <= FULL_SCALE;
            count  <= SETTLE;
            DONE   <= 1'b0;
            FAIL   <= 1'b0;
          end else if (!TEST && LOAD) begin
            CODE <= TRIM;
          end
        end

        SETTLING: begin
          // code holds where it is if test falls mid-search
          if (!TEST) begin
            state <= IDLE;
          end else if (count != 0) begin
            count <= count - 16'd1;
          end else begin
            state <= READING;
          end
        end

        READING: begin
          if (!TEST) begin
            state <= IDLE;
          end else if (flag_sync) begin
            lowest <= CODE;
            if (CODE == 0) begin
              state <= IDLE;
              CODE  <= MARGIN;
              DONE  <= 1'b1;
            end else begin
              state <= SETTLING;
              CODE  <= CODE - 5'd1;
              count <= SETTLE;
            end
          end else if (CODE == FULL_SCALE) begin
            state <= IDLE;
            DONE  <= 1'b1;
            FAIL  <= 1'b1;
          end else begin
            state <= IDLE;
            CODE  <= result;
            DONE  <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
