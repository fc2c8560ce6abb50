// rx_ctrl as Verilated, behind the model's Logic interface
#pragma once
#include <memory>

#include "link_model.hpp"

namespace pohdri {

class LogicPort : public Logic {
public:
    LogicPort();
    ~LogicPort() override;
    LogicPort(const LogicPort&) = delete;
    LogicPort& operator=(const LogicPort&) = delete;

    void set_reset(bool asserted) override;
    void set_bus(int address, std::uint16_t wdata, bool write, bool read) override;
    void edge(const StageBLines& lines) override;

    std::uint16_t rdata() const override;
    std::uint16_t word() const override;
    bool word_valid() const override;
    LaneCodes codes() const override;

    bool ck100() const;

private:
    struct Verilated;
    std::unique_ptr<Verilated> top_;
};

}  // namespace pohdri
