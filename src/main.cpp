#include "layout.hpp"
#include "output.hpp"

#include <iostream>

namespace {

void usage() {
    std::cerr << "usage: kudu-shift --template templates/T.toml --cell cells/NAME.sym --out build/T\n";
}

}  // namespace

int main(int argc, char** argv) {
    std::string template_path, cell_path, out_dir;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        if (i + 1 < argc && arg == "--template") template_path = argv[++i];
        else if (i + 1 < argc && arg == "--cell") cell_path = argv[++i];
        else if (i + 1 < argc && arg == "--out") out_dir = argv[++i];
        else {
            usage();
            return 2;
        }
    }
    if (template_path.empty() || cell_path.empty() || out_dir.empty()) {
        usage();
        return 2;
    }
    try {
        kudu::Template tmpl = kudu::load_template(template_path);
        kudu::Cell cell = kudu::load_cell(cell_path);
        kudu::Built built;
        kudu::build(tmpl, cell, built);
        std::string name = kudu::full_name(tmpl, cell);
        kudu::write_outputs(out_dir, name,
                            {{name + ".mag", kudu::write_mag(built.layout, tmpl, built.placement)},
                             {name + ".spice", kudu::write_schematic(tmpl, cell)},
                             {name + ".report.json", kudu::write_report_json(tmpl, cell, built)},
                             {name + ".clock.rst", kudu::write_report_row(tmpl, cell, built)}});
        std::cout << name << ": " << kudu::to_um(built.layout.width) << " x " << kudu::to_um(built.layout.height)
                  << " um, clock wire " << built.clock.wire_um << " um, " << built.met1_tracks_blocked
                  << " met1 track(s) blocked, " << built.routing.passes_used << " route pass(es) in cost schedule " << built.schedule;
        if (!built.added_columns.empty()) {
            std::cout << ", widened by " << built.added_columns.size() << " site(s) at column";
            for (int column : built.added_columns) std::cout << " " << column;
        }
        std::cout << "\n";
    } catch (const kudu::RouteError& error) {
        std::cerr << cell_path << ": " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        std::cerr << error.what() << "\n";
        return 1;
    }
    return 0;
}
