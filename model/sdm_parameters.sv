// Parameter file reader for the modulator model
`timescale 1ns / 1ps
package sdm_parameters;

    localparam int MAX_VALUES = 256;

    real values[0:MAX_VALUES-1];
    int count;

    // Load the values of one key from the file named by +params=PATH. Each entry is
    // "key n v1 ... vn", whitespace separated. A missing file, key or value stops the run.
    function automatic void load(input string key);
        string path;
        string name;
        int fd;
        int length;
        int found;
        real value;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "no parameter file: run with +params=PATH");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot open parameter file %0s", path);
        found = 0;
        while (!found && $fscanf(fd, "%s", name) == 1) begin
            if ($fscanf(fd, "%d", length) != 1 || length < 1 || length > MAX_VALUES)
                $fatal(1, "%0s: bad value count after key %0s", path, name);
            for (int index = 0; index < length; index++) begin
                if ($fscanf(fd, "%g", value) != 1)
                    $fatal(1, "%0s: value %0d of %0s is not a number", path, index, name);
                if (name == key) values[index] = value;
            end
            if (name == key) begin
                count = length;
                found = 1;
            end
        end
        $fclose(fd);
        if (!found)
            $fatal(1, "%0s: key %0s missing", path, key);
    endfunction

    // one value
    function automatic real single(input string key);
        load(key);
        if (count != 1)
            $fatal(1, "key %0s holds %0d values, one expected", key, count);
        return values[0];
    endfunction

endpackage
