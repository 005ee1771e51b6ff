* package, reference and trim pins of the chip around hohband
lpkg sup pkg 1n
rpkg pkg vdd 0.5
rref ibias 0 1meg
rtrim2 trimsrc2 trim2 1k
rtrim1 trimsrc1 trim1 1k
rtrim0 trimsrc0 trim0 1k
