* corner header without a supply
.temp 125
