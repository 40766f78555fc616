#include "measure.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace samdip {

bool parse_number(const std::string& token, double& value)
{
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);

    // ngspice writes subnormal values for nodes decaying to zero, and strtod
    // flags them as ERANGE. Only an overflow is refused.
    bool overflow = errno == ERANGE && std::fabs(value) > 1.0;
    return end != begin && *end == '\0' && !overflow && std::isfinite(value);
}

namespace {

std::vector<std::string> split_whitespace(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

}  // namespace

const std::vector<double>& Record::column(const std::string& name) const
{
    for (std::size_t k = 0; k < names.size(); ++k)
        if (names[k] == name)
            return columns[k];
    throw MeasureError(source + ": no column '" + name + "'");
}

Record parse_wrdata(std::istream& in, const std::string& source)
{
    Record record;
    record.source = source;
    std::string line;
    std::size_t line_number = 0;

    // HEADER
    while (record.names.empty() && std::getline(in, line)) {
        ++line_number;
        record.names = split_whitespace(line);
    }
    if (record.names.empty())
        throw MeasureError(source + ": empty file");
    for (std::size_t a = 0; a < record.names.size(); ++a)
        for (std::size_t b = a + 1; b < record.names.size(); ++b)
            if (record.names[a] == record.names[b])
                throw MeasureError(source + ": column '" + record.names[a] + "' appears twice");
    record.columns.resize(record.names.size());

    // DATA LINES
    while (std::getline(in, line)) {
        ++line_number;
        const std::vector<std::string> tokens = split_whitespace(line);
        if (tokens.empty())
            continue;
        const std::string where = source + ":" + std::to_string(line_number);
        if (tokens.size() != record.names.size())
            throw MeasureError(where + ": " + std::to_string(tokens.size()) + " values, header has "
                               + std::to_string(record.names.size()));
        for (std::size_t k = 0; k < tokens.size(); ++k) {
            double value;
            if (!parse_number(tokens[k], value))
                throw MeasureError(where + ": '" + tokens[k] + "' is not a number");
            record.columns[k].push_back(value);
        }
        const std::vector<double>& time = record.columns.front();
        if (time.size() > 1 && time.back() < time[time.size() - 2])
            throw MeasureError(where + ": time runs backwards");
    }

    if (record.columns.front().size() < 2)
        throw MeasureError(source + ": fewer than two data lines");
    return record;
}

Record read_wrdata(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open");
    return parse_wrdata(file, path);
}

}  // namespace samdip
