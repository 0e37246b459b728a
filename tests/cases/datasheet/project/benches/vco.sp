vco case deck
.include fixture.inc
.end
