// Band search of the VCO, by successive approximation on the 3-bit band code.
// After start the code 4 is applied, and each bit is decided from cmp on the first rising edge of
// cmp_valid that follows the code now applied, kept when cmp is high and cleared when it is low,
// before the next lower bit is tried. After bit 0 the search raises done and holds the code until
// the next start. Reset gives band 0 and done 0, and start (synchronous to clk) restarts a search.
module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic       cmp_valid,
    output logic [2:0] band,
    output logic       done
);

    typedef enum logic [2:0] {
        IDLE,
        FLUSH_FIRST,
        FLUSH_SECOND,
        WAIT_LOW,
        WAIT_HIGH,
        CONFIRM
    } state_t;

    state_t     state;
    logic [1:0] bit_index;
    logic       valid_meta, valid_sync;
    logic       cmp_meta, cmp_sync;

    // synchronizers
    // cmp_valid must stay low for at least one clock after a code is applied and high for at least
    // two, and cmp must be settled when cmp_valid rises and held while it is high.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid_meta <= 1'b0;
            valid_sync <= 1'b0;
            cmp_meta   <= 1'b0;
            cmp_sync   <= 1'b0;
        end else begin
            valid_meta <= cmp_valid;
            valid_sync <= valid_meta;
            cmp_meta   <= cmp;
            cmp_sync   <= cmp_meta;
        end
    end

    // The two flush states skip the synchronizer's samples taken up to the clock that applied the
    // code, so a level held high across a code change must fall and rise again. The decision waits
    // for a second high sample, so cmp_sync was taken one clock after cmp_valid was first seen high.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            bit_index <= 2'd2;
            band      <= 3'b000;
            done      <= 1'b0;
        end else if (start) begin
            state     <= FLUSH_FIRST;
            bit_index <= 2'd2;
            band      <= 3'b100;
            done      <= 1'b0;
        end else begin
            case (state)
                FLUSH_FIRST:  state <= FLUSH_SECOND;
                FLUSH_SECOND: state <= WAIT_LOW;
                WAIT_LOW:     if (!valid_sync) state <= WAIT_HIGH;
                WAIT_HIGH:    if (valid_sync) state <= CONFIRM;
                CONFIRM: begin
                    if (!valid_sync) begin
                        state <= WAIT_HIGH;
                    end else begin
                        band[bit_index] <= cmp_sync;
                        if (bit_index == 2'd0) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            band[bit_index - 2'd1] <= 1'b1;
                            bit_index <= bit_index - 2'd1;
                            state     <= FLUSH_FIRST;
                        end
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
