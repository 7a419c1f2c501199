* TRIM CODE BITS
* bit of weight 1 to 32 of a signed code, -32 to 31, in two's complement;
* the code is rounded and offset by 64 first, so that -1 reads 111111
.func trim_bit(code, weight) {floor((floor(code + 0.5) + 64) / weight) - 2 * floor((floor(code + 0.5) + 64) / (2 * weight))}
