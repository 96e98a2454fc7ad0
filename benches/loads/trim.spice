* Trim code 32
* tie TRIM5 high and the other bits low through 1 kOhm, from the supply itself
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim5 vdd 1k
