// the largest voltage across any of a group of net pairs, and which pair holds it
`include "disciplines.vams"

`define PAIRS 64

module oxide_group(first, second, peak, index);
    inout [0:`PAIRS-1] first;
    inout [0:`PAIRS-1] second;
    inout peak, index;
    electrical [0:`PAIRS-1] first;
    electrical [0:`PAIRS-1] second;
    electrical peak, index;
    parameter real offset = 10;
    parameter real step = 1e-6;
    genvar pair;
    real largest, worst, across;

    analog begin
        largest = abs(V(first[0], second[0]));
        worst = 0;
        for (pair = 1; pair < `PAIRS; pair = pair + 1) begin
            across = abs(V(first[pair], second[pair]));
            if (across > largest) begin
                largest = across;
                worst = pair;
            end
        end
        V(peak) <+ offset + largest;
        V(index) <+ offset + step * worst;
    end
endmodule

// the highest and the lowest of a group of nets
module oxide_span(net, high, low);
    inout [0:`PAIRS-1] net;
    inout high, low;
    electrical [0:`PAIRS-1] net;
    electrical high, low;
    parameter real offset = 10;
    genvar member;
    real highest, lowest;

    analog begin
        highest = V(net[0]);
        lowest = V(net[0]);
        for (member = 1; member < `PAIRS; member = member + 1) begin
            highest = max(highest, V(net[member]));
            lowest = min(lowest, V(net[member]));
        end
        V(high) <+ offset + highest;
        V(low) <+ offset + lowest;
    end
endmodule
