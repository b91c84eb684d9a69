// Successive-approximation search for the comparator trim code, run once after reset.
// After a settling wait every trim bit from the MSB down is set on trial, the amplifier
// is preset through pre during the first clocks of the trial, and at the end of the trial
// the bit is kept if cmp is high. The last VOTED_BITS bits are tried three times each and
// kept by majority, so that a part near a rounding boundary does not lock on one noisy
// trial. done is asserted one clock after the last decision and then stops this block's
// clock through the gate in the top level.

module sar_cal #(
    parameter int SETTLE_CYCLES = 80,
    parameter int TRIAL_CYCLES  = 24,
    parameter int PRE_CYCLES    = 4,
    parameter int VOTED_BITS    = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       pre,
    output logic       done
);

  localparam int COUNT_BITS = $clog2(SETTLE_CYCLES > TRIAL_CYCLES ? SETTLE_CYCLES : TRIAL_CYCLES);

  // The reset synchronizer spends two of the settling clocks, so the counter ends early.
  localparam logic [COUNT_BITS-1:0] SETTLE_LAST = COUNT_BITS'(SETTLE_CYCLES - 3);
  localparam logic [COUNT_BITS-1:0] PRE_LAST = COUNT_BITS'(PRE_CYCLES - 1);
  localparam logic [COUNT_BITS-1:0] TRIAL_LAST = COUNT_BITS'(TRIAL_CYCLES - 1);

  typedef enum logic [1:0] {
    SETTLE,
    TRIAL,
    FINISH
  } state_t;

  logic [1:0] reset_sync;
  logic reset_n;
  logic [1:0] cmp_sync;
  state_t state;
  logic [COUNT_BITS-1:0] count;
  logic [2:0] bit_index;
  logic [1:0] trial;
  logic [1:0] ones;
  logic [1:0] ones_now;
  logic vote;
  logic voted;
  logic last_trial;
  logic keep;

  // reset synchronizer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // cmp is asynchronous to clk and may chatter near the trip point, so it passes two
  // flops first. A bit is therefore decided on cmp as it was two clocks before the end
  // of its trial.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cmp_sync <= '0;
    else cmp_sync <= {cmp_sync[0], cmp};

  // a trial votes to keep its bit when cmp is high; the voted bits keep the majority of three
  assign vote = cmp_sync[1];
  assign voted = bit_index < 3'(VOTED_BITS);
  assign ones_now = ones + {1'b0, vote};
  assign last_trial = !voted || trial == 2'd2;
  assign keep = voted ? ones_now >= 2'd2 : vote;

  // search
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= SETTLE;
      count <= '0;
      bit_index <= '0;
      trial <= '0;
      ones <= '0;
      trim <= '0;
      pre <= 1'b0;
      done <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          count <= count + 1'b1;
          if (count == SETTLE_LAST) begin
            state <= TRIAL;
            count <= '0;
            bit_index <= 3'd5;
            trim[5] <= 1'b1;
            pre <= 1'b1;
          end
        end

        TRIAL: begin
          count <= count + 1'b1;
          if (count == PRE_LAST) pre <= 1'b0;
          if (count == TRIAL_LAST) begin
            count <= '0;
            pre <= 1'b1;
            if (!last_trial) begin
              trial <= trial + 1'b1;
              ones <= ones_now;
            end else begin
              trial <= '0;
              ones <= '0;
              trim[bit_index] <= keep;
              if (bit_index == 3'd0) begin
                state <= FINISH;
                pre <= 1'b0;
              end else begin
                bit_index <= bit_index - 1'b1;
                trim[bit_index-1'b1] <= 1'b1;
              end
            end
          end
        end

        default: done <= 1'b1;
      endcase
    end
  end

endmodule
