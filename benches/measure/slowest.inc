* Largest of first, second and third
* Written as arithmetic, because an if on a vector that was never made is quietly false.
let slowest = 0.5 * (first + second + abs(first - second))
let slowest = 0.5 * (slowest + third + abs(slowest - third))
