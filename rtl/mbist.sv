// March C- self-test of the orolinestore macro. After start we wait for READY through a
// two-flop synchroniser, then run the six March C- elements over the 128 words on a
// background of 0x0000 and again on 0xFFFF. Each word is read in one cycle and written in
// the next, so no read shares a cycle with a write, and each read is checked at the edge
// after the macro's. fail, fail_addr and fail_bit hold the first miscompare, and
// ready_lost a READY that fell.
module mbist (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  output logic        done,
  output logic        fail,
  output logic        ready_lost,
  output logic [6:0]  fail_addr,
  output logic [3:0]  fail_bit,

  output logic        WEN,
  output logic [6:0]  WA,
  output logic [15:0] DIN,
  output logic        REN,
  output logic [6:0]  RA,
  input  logic [15:0] DOUT,
  input  logic        READY
);

  typedef enum logic [2:0] {IDLE, WAIT, RUN, DRAIN, DONE} state_t;

  state_t     state;
  logic       ready_meta, ready_synced;
  logic       start_last;
  logic       pass;           // 0: background 0x0000, 1: background 0xFFFF
  logic [2:0] element;        // M0 to M5
  logic [6:0] index;
  logic       phase;          // 0: the word's read, 1: its write

  // read in flight, checked at the second edge after launch
  logic       read_expect;
  logic       check_valid;
  logic [6:0] check_addr;
  logic       check_expect;

  // elements
  //   M0 up w0, M1 up r0 w1, M2 up r1 w0, M3 down r0 w1, M4 down r1 w0, M5 down r0
  logic       element_reads, element_writes, element_down;
  logic [6:0] address;
  logic       write_data, expect_data;
  logic       write_now, word_done;

  assign element_reads  = element != 3'd0;
  assign element_writes = element != 3'd5;
  assign element_down   = element >= 3'd3;
  assign address        = element_down ? ~index : index;
  assign write_data     = pass ^ element[0];
  assign expect_data    = pass ^ ~element[0];

  // A word's write waits for the cycle after its read. Issuing it beside the next word's
  // read would hide a write that disturbs that neighbour after the read has sensed.
  assign write_now = element_writes && (phase || !element_reads);
  assign word_done = write_now || !element_writes;

  // Compare with case and not if, so that an X on DOUT takes the failing branch.
  logic [15:0] match;
  logic        word_good;
  logic [3:0]  wrong_bit;

  assign match = DOUT ~^ {16{check_expect}};

  always_comb begin
    case (&match)
      1'b1:    word_good = 1'b1;
      default: word_good = 1'b0;
    endcase
    wrong_bit = 4'd0;
    for (int b = 15; b >= 0; b--)
      case (match[b])
        1'b1:    ;
        default: wrong_bit = 4'(b);
      endcase
  end

  logic ready_seen, run_active;

  always_comb begin
    case (ready_synced)
      1'b1:    ready_seen = 1'b1;
      default: ready_seen = 1'b0;
    endcase
  end

  assign run_active = state == RUN || state == DRAIN;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ready_meta   <= 1'b0;
      ready_synced <= 1'b0;
      start_last   <= 1'b0;
    end else begin
      ready_meta   <= READY;
      ready_synced <= ready_meta;
      start_last   <= start;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      pass          <= 1'b0;
      element       <= 3'd0;
      index         <= 7'd0;
      phase         <= 1'b0;
      WEN           <= 1'b0;
      WA            <= 7'd0;
      DIN           <= 16'h0000;
      REN           <= 1'b0;
      RA            <= 7'd0;
      read_expect   <= 1'b0;
      check_valid   <= 1'b0;
      check_addr    <= 7'd0;
      check_expect  <= 1'b0;
      done          <= 1'b0;
      fail          <= 1'b0;
      ready_lost    <= 1'b0;
      fail_addr     <= 7'd0;
      fail_bit      <= 4'd0;
    end else begin
      WEN <= 1'b0;
      REN <= 1'b0;
      check_valid  <= REN;
      check_addr   <= RA;
      check_expect <= read_expect;

      if (check_valid && !word_good && !fail) begin
        fail      <= 1'b1;
        fail_addr <= check_addr;
        fail_bit  <= wrong_bit;
      end

      case (state)
        IDLE, DONE:
          if (start && !start_last) begin
            state      <= WAIT;
            done       <= 1'b0;
            fail       <= 1'b0;
            ready_lost <= 1'b0;
            fail_addr  <= 7'd0;
            fail_bit   <= 4'd0;
          end

        WAIT:
          if (ready_seen) begin
            state         <= RUN;
            pass          <= 1'b0;
            element       <= 3'd0;
            index         <= 7'd0;
            phase         <= 1'b0;
          end

        RUN: begin
          WEN         <= write_now;
          WA          <= address;
          DIN         <= {16{write_data}};
          REN         <= !write_now;
          RA          <= address;
          read_expect <= expect_data;

          phase <= !word_done;
          if (word_done) begin
            index <= index + 7'd1;
            if (index == 7'd127) begin
              element <= element == 3'd5 ? 3'd0 : element + 3'd1;
              if (element == 3'd5) begin
                pass <= 1'b1;
                if (pass)
                  state <= DRAIN;
              end
            end
          end
        end

        DRAIN:
          if (!REN && !check_valid) begin
            state <= DONE;
            done  <= 1'b1;
          end

        default:
          state <= IDLE;
      endcase

      // A run that loses READY ends at once with fail set.
      if (run_active && !ready_seen) begin
        state         <= DONE;
        done          <= 1'b1;
        fail          <= 1'b1;
        ready_lost    <= 1'b1;
        WEN           <= 1'b0;
        REN           <= 1'b0;
        check_valid   <= 1'b0;
      end
    end

endmodule
