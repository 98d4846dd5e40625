// Output trim search

module sar_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       done
);

    logic       busy;
    logic       start_seen;
    logic [4:0] trial;

    // Every register moves on the falling edge. The comparator fires on the rising edge in
    // between and holds its decision, so cmp has been stable for half a period when sampled.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim       <= 5'b10000;
            trial      <= 5'b00000;
            busy       <= 1'b0;
            done       <= 1'b0;
            start_seen <= 1'b0;
        end else begin
            start_seen <= start;

            // begin on a rising start, from the MSB
            if (start && !start_seen && !busy) begin
                trim  <= 5'b10000;
                trial <= 5'b10000;
                busy  <= 1'b1;
                done  <= 1'b0;

            // keep or clear the trial bit, then try the next one
            end else if (busy) begin
                trim  <= (cmp ? trim & ~trial : trim) | (trial >> 1);
                trial <= trial >> 1;
                if (trial == 5'b00001) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
