// Calibration and lock sequencer

module cal_fsm #(
  parameter int WIDTH          = 10,
  parameter int START_CYCLES   = 25,
  parameter int SETTLE_CYCLES  = 4,
  parameter int SEARCH_COUNT   = 32,
  parameter int CLOSEST_COUNT  = 40,
  parameter int FINE_COUNT     = 160,
  parameter int DRAIN_LIMIT    = 16,
  parameter int TIMEOUT_CYCLES = 500,
  parameter int RELOCK_CYCLES  = 64
) (
  input  logic             clk,
  input  logic             rst_n,

  // settings
  input  logic             restart,
  input  logic             band_ovr_en,
  input  logic [4:0]       band_ovr,
  input  logic             vihalf,

  // race counters
  input  logic [WIDTH-1:0] ref_count,
  input  logic [WIDTH-1:0] fb_count,
  input  logic             fb_active,
  output logic             run,

  // lock detector
  input  logic             locked,
  output logic             track,

  // analog controls
  output logic             en,
  output logic             settle,
  output logic             cal,
  output logic             calb,
  output logic             rstb,
  output logic [4:0]       band,

  // status
  output logic             cal_busy,
  output logic             cal_done,
  output logic             cal_fail,
  output logic             timeout
);

  typedef enum logic [2:0] {
    IDLE,
    START,
    SETTLE,
    RACE,
    DRAIN,
    CLOSE,
    TRACK
  } state_t;

  state_t           state;
  logic [8:0]       timer;
  logic             closest;
  logic [2:0]       index;
  logic [4:0]       candidate;
  logic [4:0]       result;
  logic [4:0]       best;
  logic [WIDTH-1:0] best_error;
  logic             fine;
  logic             fb_seen;
  logic             power_up;
  logic             lock_seen;
  logic             second_try;
  logic             gave_up;

  logic [WIDTH-1:0] race_length;
  logic             drained;
  logic [WIDTH-1:0] fb_used;
  logic [WIDTH-1:0] error;
  logic [4:0]       searched;
  logic [4:0]       first_neighbour;
  logic             closer;
  logic [WIDTH-1:0] kept_error;
  logic [WIDTH-1:0] allowed_error;

  assign race_length = !closest ? WIDTH'(SEARCH_COUNT) : fine ? WIDTH'(FINE_COUNT) : WIDTH'(CLOSEST_COUNT);

  // The fb count is used only when its counter was seen running and has
  // stopped. Otherwise the race timed out and the oscillator counts as slow.
  assign drained = fb_seen && !fb_active;
  assign fb_used = drained ? fb_count : '0;
  assign error   = (fb_used > ref_count) ? fb_used - ref_count : ref_count - fb_used;

  // keep or clear the bit of this race and find the lowest of the three closest bands
  assign searched        = (fb_used > ref_count) ? result : candidate;
  assign first_neighbour = (searched == 5'd0) ? 5'd0 : (searched == 5'd31) ? 5'd29 : searched - 5'd1;

  // A tie between two bands that both count below the reference goes to
  // the later, higher band, which is then the closer one. Other ties keep
  // the earlier band.
  assign closer = (error < best_error) || (error == best_error && fb_used < ref_count);

  // compare the error of the band kept so far with half its pull in counts
  assign kept_error    = closer ? error : best_error;
  assign allowed_error = fine ? WIDTH'(FINE_COUNT / 16) : WIDTH'(CLOSEST_COUNT / 8);

  assign cal_busy = (state != IDLE) && (state != TRACK);
  assign cal_done = (state == TRACK);
  assign track    = (state == TRACK);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      timer      <= '0;
      closest    <= 1'b0;
      index      <= '0;
      candidate  <= '0;
      result     <= '0;
      best       <= '0;
      best_error <= '1;
      fine       <= 1'b0;
      fb_seen    <= 1'b0;
      power_up   <= 1'b1;
      lock_seen  <= 1'b0;
      second_try <= 1'b0;
      gave_up    <= 1'b0;
      run        <= 1'b0;
      en         <= 1'b0;
      settle     <= 1'b0;
      cal        <= 1'b1;
      calb       <= 1'b0;
      rstb       <= 1'b0;
      band       <= '0;
      cal_fail   <= 1'b0;
      timeout    <= 1'b0;
    end else begin
      timeout <= 1'b0;
      en      <= 1'b1;
      timer   <= timer + 1'b1;

      if (restart) begin
        // restart on a write of N or recal
        state      <= START;
        timer      <= '0;
        run        <= 1'b0;
        cal        <= 1'b1;
        calb       <= 1'b0;
        rstb       <= 1'b0;
        cal_fail   <= 1'b0;
        second_try <= 1'b0;
        gave_up    <= 1'b0;
        power_up   <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            state  <= START;
            timer  <= '0;
            settle <= 1'b1;
          end

          // settle bias and ring with the loop open and the divider held
          START: begin
            settle <= power_up;
            rstb   <= 1'b0;
            if (timer == START_CYCLES - 1) begin
              settle   <= 1'b0;
              power_up <= 1'b0;
              rstb     <= 1'b1;
              timer    <= '0;
              fine     <= vihalf;
              if (band_ovr_en) begin
                state <= CLOSE;
                rstb  <= 1'b0;
                band  <= band_ovr;
                best  <= band_ovr;
              end else begin
                state     <= SETTLE;
                closest   <= 1'b0;
                index     <= 3'd4;
                result    <= '0;
                candidate <= 5'b10000;
                band      <= 5'b10000;
              end
            end
          end

          // hold the new band for two cycles, then raise run, which reaches both counters two cycles later
          SETTLE:
            if (timer == SETTLE_CYCLES - 3) begin
              state   <= RACE;
              timer   <= '0;
              run     <= 1'b1;
              fb_seen <= 1'b0;
            end

          // race for a fixed number of reference cycles
          RACE: begin
            if (fb_active)
              fb_seen <= 1'b1;
            if (timer == race_length - 1) begin
              state <= DRAIN;
              timer <= '0;
              run   <= 1'b0;
            end
          end

          // wait for the fb counter to stop, then decide
          DRAIN: begin
            if (fb_active)
              fb_seen <= 1'b1;
            if (drained || timer == DRAIN_LIMIT - 1) begin
              timer <= '0;
              if (!closest) begin
                result <= searched;
                if (index == 3'd0) begin
                  state      <= SETTLE;
                  closest    <= 1'b1;
                  candidate  <= first_neighbour;
                  band       <= first_neighbour;
                  best_error <= '1;
                end else begin
                  state     <= SETTLE;
                  index     <= index - 1'b1;
                  candidate <= searched | (5'b00001 << (index - 1'b1));
                  band      <= searched | (5'b00001 << (index - 1'b1));
                end
              end else begin
                if (closer) begin
                  best       <= candidate;
                  best_error <= error;
                end
                if (index == 3'd2) begin
                  state <= CLOSE;
                  rstb  <= 1'b0;
                  band  <= closer ? candidate : best;
                  if (kept_error > allowed_error)
                    cal_fail <= 1'b1;
                end else begin
                  state     <= SETTLE;
                  index     <= index + 1'b1;
                  candidate <= candidate + 1'b1;
                  band      <= candidate + 1'b1;
                end
              end
            end
          end

          // close the loop and restart the divider on this edge
          CLOSE: begin
            state     <= TRACK;
            timer     <= '0;
            cal       <= 1'b0;
            calb      <= 1'b1;
            rstb      <= 1'b1;
            lock_seen <= 1'b0;
          end

          // watch the lock
          TRACK: begin
            if (locked) begin
              lock_seen  <= 1'b1;
              second_try <= 1'b0;
              gave_up    <= 1'b0;
              timer      <= '0;
            end else if (lock_seen) begin
              // recalibrate after a loss that lasts
              if (timer == RELOCK_CYCLES - 1) begin
                state <= START;
                timer <= '0;
                cal   <= 1'b1;
                calb  <= 1'b0;
                rstb  <= 1'b0;
              end
            end else if (gave_up) begin
              timer <= '0;
            end else if (timer == TIMEOUT_CYCLES - 1) begin
              // recalibrate on the first lock timeout, give up with cal_fail on the second
              timeout <= 1'b1;
              timer   <= '0;
              if (second_try) begin
                cal_fail <= 1'b1;
                gave_up  <= 1'b1;
              end else begin
                second_try <= 1'b1;
                state      <= START;
                cal        <= 1'b1;
                calb       <= 1'b0;
                rstb       <= 1'b0;
              end
            end
          end

          default: state <= IDLE;
        endcase
      end

      // the override drives the band at once, whatever the state
      if (band_ovr_en)
        band <= band_ovr;
    end

endmodule
