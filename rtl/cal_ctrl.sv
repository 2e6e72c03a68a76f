// Start-up offset trim of the fine channels
`timescale 1ns / 1ps

module cal_ctrl #(
    parameter int WAIT_PERIODS = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fine_a16,
    input  logic       fine_b16,
    output logic       cal_short,
    output logic [4:0] trim_a,
    output logic [4:0] trim_b,
    output logic       cal_done
);

    // A trim change spoils the conversions in flight, so the votes of a bit are the conversions
    // read half a period after the edges 4, 6 and 8 periods after the change, three of each channel.
    localparam int FIRST_VOTE = 4;
    localparam int LAST_VOTE = 8;

    typedef enum logic [1:0] {
        HOLD,
        SEARCH,
        DONE
    } state_t;

    state_t state;
    logic [4:0] wait_count;
    logic [3:0] step;
    logic [2:0] bit_index;
    logic [1:0] votes_a, votes_b;
    logic seen_a, seen_b;
    logic decide_a, decide_b;

    // Sample the latch outputs while they are steady, half a period after the strobe edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seen_a <= 1'b0;
            seen_b <= 1'b0;
        end else begin
            seen_a <= fine_a16;
            seen_b <= fine_b16;
        end
    end

    // Majority of three with the third vote in hand
    assign decide_a = (votes_a + {1'b0, seen_a}) >= 2'd2;
    assign decide_b = (votes_b + {1'b0, seen_b}) >= 2'd2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= HOLD;
            wait_count <= '0;
            step <= '0;
            bit_index <= 3'd4;
            votes_a <= '0;
            votes_b <= '0;
            trim_a <= 5'b10000;
            trim_b <= 5'b10000;
            cal_short <= 1'b1;
            cal_done <= 1'b0;
        end else begin
            case (state)
                HOLD: begin
                    wait_count <= wait_count + 5'd1;
                    if (wait_count == 5'(WAIT_PERIODS - 1)) begin
                        state <= SEARCH;
                        step <= '0;
                    end
                end

                SEARCH: begin
                    step <= step + 4'd1;
                    if (step == 4'(FIRST_VOTE)) begin
                        votes_a <= {1'b0, seen_a};
                        votes_b <= {1'b0, seen_b};
                    end else if (step == 4'(FIRST_VOTE + 2)) begin
                        votes_a <= votes_a + {1'b0, seen_a};
                        votes_b <= votes_b + {1'b0, seen_b};
                    end else if (step == 4'(LAST_VOTE)) begin
                        // keep the bit where the channel still reads high, then try the next one
                        trim_a[bit_index] <= decide_a;
                        trim_b[bit_index] <= decide_b;
                        step <= '0;
                        if (bit_index == 3'd0) begin
                            state <= DONE;
                        end else begin
                            trim_a[bit_index - 3'd1] <= 1'b1;
                            trim_b[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                DONE: begin
                    cal_short <= 1'b0;
                    cal_done <= 1'b1;
                end

                default: state <= HOLD;
            endcase
        end
    end

endmodule
