* =============================================================================
* row_load.sp  Bench model of one floating-gate row
* =============================================================================
* rows scales the row into the aggregate of the other rows of the bank, and
* scale sets its capacitance for the datasheet's sweep.

.subckt row_load near far HVGND rows=1 scale=1
.param rsection={400/rows} cwire={80f*rows*scale} ccontrol={250f*rows*scale}
+ cfloat={166.7f*rows*scale}
* Control gate to floating gate (0.25 pF) in series with floating gate to
* channel (0.167 pF) is 0.1 pF a cell at a coupling ratio of 0.6. Sixteen
* cells and 0.4 pF of wire make the 2 pF of the row.
* The 1 TOhm resistors give each floating gate a DC path and nothing else.

* section 1
rwire1  near  n1    {rsection}
cwire1  n1    HVGND {cwire}
ccg1   n1    fg1   {ccontrol}
cfg1   fg1   HVGND {cfloat}
rfg1   fg1   HVGND 1T
ccg2   n1    fg2   {ccontrol}
cfg2   fg2   HVGND {cfloat}
rfg2   fg2   HVGND 1T
ccg3   n1    fg3   {ccontrol}
cfg3   fg3   HVGND {cfloat}
rfg3   fg3   HVGND 1T

* section 2
rwire2  n1    n2    {rsection}
cwire2  n2    HVGND {cwire}
ccg4   n2    fg4   {ccontrol}
cfg4   fg4   HVGND {cfloat}
rfg4   fg4   HVGND 1T
ccg5   n2    fg5   {ccontrol}
cfg5   fg5   HVGND {cfloat}
rfg5   fg5   HVGND 1T
ccg6   n2    fg6   {ccontrol}
cfg6   fg6   HVGND {cfloat}
rfg6   fg6   HVGND 1T

* section 3
rwire3  n2    n3    {rsection}
cwire3  n3    HVGND {cwire}
ccg7   n3    fg7   {ccontrol}
cfg7   fg7   HVGND {cfloat}
rfg7   fg7   HVGND 1T
ccg8   n3    fg8   {ccontrol}
cfg8   fg8   HVGND {cfloat}
rfg8   fg8   HVGND 1T
ccg9   n3    fg9   {ccontrol}
cfg9   fg9   HVGND {cfloat}
rfg9   fg9   HVGND 1T

* section 4
rwire4  n3    n4    {rsection}
cwire4  n4    HVGND {cwire}
ccg10  n4    fg10  {ccontrol}
cfg10  fg10  HVGND {cfloat}
rfg10  fg10  HVGND 1T
ccg11  n4    fg11  {ccontrol}
cfg11  fg11  HVGND {cfloat}
rfg11  fg11  HVGND 1T
ccg12  n4    fg12  {ccontrol}
cfg12  fg12  HVGND {cfloat}
rfg12  fg12  HVGND 1T

* section 5
rwire5  n4    far   {rsection}
cwire5  far   HVGND {cwire}
ccg13  far   fg13  {ccontrol}
cfg13  fg13  HVGND {cfloat}
rfg13  fg13  HVGND 1T
ccg14  far   fg14  {ccontrol}
cfg14  fg14  HVGND {cfloat}
rfg14  fg14  HVGND 1T
ccg15  far   fg15  {ccontrol}
cfg15  fg15  HVGND {cfloat}
rfg15  fg15  HVGND 1T
ccg16  far   fg16  {ccontrol}
cfg16  fg16  HVGND {cfloat}
rfg16  fg16  HVGND 1T

.ends row_load
