// Ludvane leg conductance law

// Current of a group of legs whose small-signal conductance is g, for a voltage v across them.
// The triode law g*(v - v^2/(2*vk)) holds up to the knee voltage vk, where the current levels off at
// g*vk/2. The voltage is first limited smoothly to +-vk, so the law stays continuous and monotonic
// beyond the knee, and it is odd in v, so either end of the legs can be the source.
analog function real triode;
    input v, g, vk;
    real v, g, vk, ratio, limited;
    begin
        ratio = (v / vk) * (v / vk);
        limited = v / sqrt(sqrt(1 + ratio * ratio));
        triode = g * (limited - limited * abs(limited) / (2 * vk));
    end
endfunction
