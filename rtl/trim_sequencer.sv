// Reference-domain sequencer of the band, coarse and fine searches.
module trim_sequencer #(
  parameter int WINDOW_CYCLES   = 320_000,
  parameter int SETTLE_CYCLES   = 32,
  parameter int WATCHDOG_CYCLES = 16
) (
  input  logic        ref_clk,
  input  logic        rst_n,              // already synchronised to ref_clk
  input  logic        start_synced,
  input  logic        load_req,           // synchronised code_load or load flag
  input  logic        code_load_synced,
  input  logic        count_done_synced,
  input  logic [19:0] count,              // stable whenever count_done_synced is high
  input  logic [19:0] target,
  input  logic [2:0]  band_load,          // clamped set values
  input  logic [4:0]  coarse_load,
  input  logic [7:0]  fine_load,
  input  logic        load_over,          // a set value above its end code
  output logic        gate,
  output logic        load_clear,
  output logic [2:0]  band_code,
  output logic [4:0]  coarse_code,
  output logic [7:0]  fine_code,
  output logic        busy,
  output logic        done,
  output logic        fail
);

  localparam int TIMER_WIDTH = $clog2(WINDOW_CYCLES + 1);

  localparam logic [2:0]  BAND_LAST   = 3'd4;
  localparam logic [2:0]  BAND_RESET  = 3'd2;
  localparam logic [4:0]  COARSE_END  = 5'd16;
  localparam logic [4:0]  COARSE_MID  = 5'd8;
  localparam logic [7:0]  FINE_END    = 8'd128;
  localparam logic [7:0]  FINE_MID    = 8'd64;
  localparam logic [19:0] FAIL_COUNTS = 20'd2;

  typedef enum logic [2:0] {
    IDLE,        // waiting for start
    SETTLE,      // new code applied, carrier settling
    WINDOW,      // gate open
    DRAIN,       // gate closed, waiting for the count domain
    DECIDE       // count read, choose the next code
  } state_t;

  typedef enum logic [1:0] {
    BAND_SEARCH,
    COARSE_SEARCH,
    FINE_SEARCH
  } stage_t;

  typedef enum logic [1:0] {
    BISECT,        // measuring the middle of lo and hi
    MEASURE_LOW,   // measuring lo after the last decision
    MEASURE_HIGH   // measuring hi after the last decision
  } step_t;

  state_t state;
  stage_t stage;
  step_t  step;

  logic [TIMER_WIDTH-1:0] timer;
  logic                   armed;         // count_done_synced seen low in this window
  logic [19:0]            measured;
  logic [19:0]            count_low;     // count at lo
  logic [19:0]            best_error;    // band search
  logic [2:0]             best_band;
  logic [7:0]             low;
  logic [7:0]             high;
  logic                   start_last;
  logic                   load_written;  // registers took the set values at the last edge
  logic [1:0]             clear_holdoff;

  // ERRORS
  function automatic logic [19:0] distance(input logic [19:0] a, input logic [19:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  logic [19:0] error;
  logic [19:0] error_low;
  logic        above;

  assign error     = distance(measured, target);
  assign error_low = distance(count_low, target);
  assign above     = measured > target;  // code too light, more capacitance needed

  // SEARCH ARITHMETIC
  logic [7:0]  trial;
  logic [7:0]  next_low;
  logic [7:0]  next_high;
  logic [7:0]  next_mid;
  logic        bisect_more;
  logic        keep_low;
  logic [7:0]  nearest;
  logic [19:0] final_error;
  logic        fine_fail;

  assign trial       = (stage == COARSE_SEARCH) ? {3'b000, coarse_code} : fine_code;
  assign next_low    = above ? trial : low;
  assign next_high   = above ? high : trial;
  assign next_mid    = 8'((9'(next_low) + 9'(next_high)) >> 1);
  assign bisect_more = (next_high - next_low) > 8'd1;

  // In the last step of a search the measured count is that of hi, and a tie keeps lo.
  assign keep_low = error_low <= error;
  assign nearest  = keep_low ? low : high;

  // A trim within reach never counts more than 2 from the target, whatever the window phase, and
  // a count of 2 or less means a true error under 3 counts. The measured step is no guide here,
  // since it can exceed the true step by 2 counts.
  assign final_error = keep_low ? error_low : error;
  assign fine_fail   = final_error > FAIL_COUNTS;

  logic start_rise;
  assign start_rise = start_synced && !start_last;

  // LOAD FLAG CLEAR
  // After each clear, wait until load_req has passed through its synchroniser before clearing
  // again, so a flag set by a new code_load edge is only cleared once the registers hold its codes.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      load_written  <= 1'b0;
      load_clear    <= 1'b0;
      clear_holdoff <= '0;
    end else begin
      load_written <= load_req;
      if (load_clear) begin
        load_clear    <= 1'b0;
        clear_holdoff <= 2'd3;
      end else if (clear_holdoff != '0) begin
        clear_holdoff <= clear_holdoff - 2'd1;
      end else if (load_req && load_written && !code_load_synced) begin
        load_clear <= 1'b1;
      end
    end

  // SEQUENCER
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      stage       <= BAND_SEARCH;
      step        <= BISECT;
      timer       <= '0;
      armed       <= 1'b0;
      gate        <= 1'b0;
      measured    <= '0;
      count_low   <= '0;
      best_error  <= '0;
      best_band   <= BAND_RESET;
      low         <= '0;
      high        <= '0;
      start_last  <= 1'b0;
      band_code   <= BAND_RESET;
      coarse_code <= COARSE_MID;
      fine_code   <= FINE_MID;
      busy        <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else begin
      start_last <= start_synced;

      if (load_req) begin
        // Load, which has priority over a trim
        band_code   <= band_load;
        coarse_code <= coarse_load;
        fine_code   <= fine_load;
        state       <= IDLE;
        gate        <= 1'b0;
        if (busy) begin
          busy <= 1'b0;
          done <= 1'b1;
          fail <= 1'b1;
        end
        if (load_over) fail <= 1'b1;
      end else begin
        case (state)
          IDLE:
            if (start_rise && !code_load_synced) begin
              busy        <= 1'b1;
              done        <= 1'b0;
              fail        <= 1'b0;
              stage       <= BAND_SEARCH;
              band_code   <= 3'd0;
              coarse_code <= COARSE_MID;
              fine_code   <= FINE_MID;
              timer       <= '0;
              state       <= SETTLE;
            end

          SETTLE:
            if (timer == TIMER_WIDTH'(SETTLE_CYCLES - 1)) begin
              timer <= '0;
              armed <= 1'b0;
              gate  <= 1'b1;
              state <= WINDOW;
            end else begin
              timer <= timer + 1'b1;
            end

          WINDOW: begin
            if (!count_done_synced) armed <= 1'b1;
            if (timer == TIMER_WIDTH'(WINDOW_CYCLES - 1)) begin
              timer <= '0;
              gate  <= 1'b0;
              state <= DRAIN;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          DRAIN:
            if (armed && count_done_synced) begin
              measured <= count;
              state    <= DECIDE;
            end else if (timer == TIMER_WIDTH'(WATCHDOG_CYCLES - 1)) begin
              // Watchdog: the count domain never answered
              busy  <= 1'b0;
              done  <= 1'b1;
              fail  <= 1'b1;
              state <= IDLE;
            end else begin
              timer <= timer + 1'b1;
            end

          DECIDE: begin
            timer <= '0;
            state <= SETTLE;

            case (stage)
              BAND_SEARCH: begin
                // A tie keeps the lower band, which was measured first
                if (band_code == 3'd0 || error < best_error) begin
                  best_band  <= band_code;
                  best_error <= error;
                end
                if (band_code == BAND_LAST) begin
                  band_code   <= (error < best_error) ? band_code : best_band;
                  stage       <= COARSE_SEARCH;
                  step        <= BISECT;
                  low         <= 8'd0;
                  high        <= 8'(COARSE_END);
                  coarse_code <= COARSE_MID;
                end else begin
                  band_code <= band_code + 3'd1;
                end
              end

              COARSE_SEARCH, FINE_SEARCH:
                case (step)
                  BISECT: begin
                    low  <= next_low;
                    high <= next_high;
                    if (bisect_more) begin
                      if (stage == COARSE_SEARCH) coarse_code <= next_mid[4:0];
                      else                        fine_code   <= next_mid;
                    end else begin
                      step <= MEASURE_LOW;
                      if (stage == COARSE_SEARCH) coarse_code <= next_low[4:0];
                      else                        fine_code   <= next_low;
                    end
                  end

                  MEASURE_LOW: begin
                    count_low <= measured;
                    step      <= MEASURE_HIGH;
                    if (stage == COARSE_SEARCH) coarse_code <= high[4:0];
                    else                        fine_code   <= high;
                  end

                  MEASURE_HIGH:
                    if (stage == COARSE_SEARCH) begin
                      coarse_code <= nearest[4:0];
                      stage       <= FINE_SEARCH;
                      step        <= BISECT;
                      low         <= 8'd0;
                      high        <= FINE_END;
                      fine_code   <= FINE_MID;
                    end else begin
                      fine_code <= nearest;
                      busy      <= 1'b0;
                      done      <= 1'b1;
                      fail      <= fine_fail;
                      state     <= IDLE;
                    end

                  default: step <= BISECT;
                endcase

              default: stage <= BAND_SEARCH;
            endcase
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
