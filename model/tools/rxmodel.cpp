// rxmodel: the model bench on a parameter file, without block runs
#include <cstdio>
#include <filesystem>
#include <stdexcept>
#include <string>

#include "bench_model.hpp"

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: rxmodel PARAMS FOLDER\n");
        return 2;
    }
    try {
        std::filesystem::create_directories(argv[2]);
        return pohdri::run_model_bench(pohdri::read_params(argv[1]), argv[2]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "rxmodel: %s\n", error.what());
        return 1;
    }
}
