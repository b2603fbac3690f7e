// abbacap logic bench cases

// conversions and their ideal words
localparam int MAX_CASES = 256;

int          count = 0;
real         dcaps [MAX_CASES];
real         volts [MAX_CASES];
logic        ranges [MAX_CASES];
logic [10:0] words [MAX_CASES];
real         leads [MAX_CASES];

// read the conversions
task automatic read_cases();
    string path;
    int    file;
    int    items;
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    items = $fscanf(file, "%d\n", count);
    if (items != 1 || count < 2 || count > MAX_CASES) $fatal(1, "bad case count in %s", path);
    for (int n = 0; n < count; n++) begin
        items = $fscanf(file, "%f %d %h %f %f\n", dcaps[n], ranges[n], words[n], leads[n], volts[n]);
        if (items != 5) $fatal(1, "case %0d of %s is garbled", n, path);
    end
    $fclose(file);
endtask
